Window of one code at the fast, hot, high-resistance crossing
=============================================================

The block runs of `make crossings` at commit a590b7c (benches/crossings.toml, bench blocks, the
extracted chain and the other blocks' schematics fed from the bias cell) read, at ff, 1.98 V,
85 C, high R and C, a counter period Tc of 2.89 ns, an L_f of 10.99 ns and L_f/Tc of 3.80, 10.1%
under the 4.23 of tt. The high resistors cut the bias cell's line currents, and both the chain
and the counter ring slow, the ring a little less.

The tester procedure on the model with those block runs (`python3 -m enkjit.window`, on the run
folder of that block run) finds one passing code there, code 1, against three or four at every
corner and mismatch sample. At codes 2 to 5 every cycle reads dbug 2'b11: the mode is still high
as the next edge enters the first stage.

Cause
-----

ctrl falls at tick cend = cstart + W of the ring that clk(n + 1) started, with one W of 16 ticks
for every die. At a Tc of 2.89 ns the ring counts only 17 ticks in a clk period, so tick 18 comes
after the next clk edge, and the fall of every code above 1 lands after the next edge has entered.
The fall has two bounds: after the edge has left the chain, which scales with the chain's latency
and so with Tc, and before the next edge enters, which is fixed by the 50 ns clk period. Counted
in ticks, the first bound stays about where it is while the second falls from 31 ticks at tt to 17
at this crossing, so one W in ticks that suits the corners is too long here.

A narrower W does not mend it. `python3 -m enkjit.window --width 16,15,14,13,12` over the block
runs of the CI run of commit 2a7d741 (three corners, five samples) and of the three crossings
gives, as lowest window over all of them: W 16, 1 code (the crossing); W 15, 2 codes (the
crossing); W 14, 2 codes (mismatch sample 5, whose code 1 then falls before its edge leaves);
W 13 and 12, 2 codes (tt, sample 5 and others). W also moves the tester's code on samples 1 and 3
from 2 to 3, and with it their gain.

Fix, not made
-------------

Count the fall from the measured period, so that it tracks the clk period as well as the ring:
for example at tick N_p / 2 + cend of the ring that clk(n + 1) started, which keeps the fall near
the middle of the room between the two bounds at every Tc. This changes the timing logic, the model,
the tester and the meaning of the cend port, and moves the tester's code on dies whose window's
lower end is set by the fall, so it takes its own run over the corners and samples. The miss stands
on the pending list (crossing_window); the crossing was not run on the whole circuit.
