LC chain latency slope is not constant in mid-flight
====================================================

A sweep of the mode switch time in 0.5 ns steps over one edge's flight, at tt on the extracted chain with the bias cell, gave a latency that falls along a staircase rather than a line.
The local slope between neighbouring points ran from 1.45 to 5.68, with a period of about 2.5 ns, which is two stage delays.
It is low while a rising stage (p source) is switching and high while a falling stage (n source) is switching.
Its mean over the flight (0.9 to 6.4 ns after the edge enters) is 3.72, so x = 4.72, while the chain block run's two points at 0.3 and 0.6 of the flight give x = 4.98 on the same netlist.
The slope that a 20 ps jitter sees is the local one at the tester's ctrl time, so the transistor gain depends on where in the ripple the chosen code lands, and a model that takes x from two fixed points can differ from the transistors by about the size of the ripple.
The stage has not been changed for it yet. The chain's own bench (benches/lcchain/chain.sp) now sweeps the switch time every 100 ps in one transient, takes x as one minus the least-squares slope over 0.15 to 0.85 of the flight, and prints the largest deviation of a 100 ps span from that slope (row chain_linearity).

Sweeps of the present chain
---------------------------

A scratch sweep moved the mode switch over the flight in 29 steps (0.22 ns at tt and fast_hot, 0.30 ns at slow_cold) on the extracted chain with the bias cell, the kit clk and ctrl buffers and the sampler on out.
The tt and fast_hot runs used gear integration, because the trapezoidal runs of this long deck stopped on a source branch, and the slow_cold run is trapezoidal.
The local slope between neighbouring points, over 0.1 to 0.8 of the fast flight, was as follows.

========== ===== ===== ====== =======================
corner     min   max   mean   fast flight, enter to out
========== ===== ===== ====== =======================
tt         1.27  5.98  3.65   7.09 ns
slow_cold  0.82  5.41  3.29   8.73 ns
fast_hot   1.93  6.16  3.22   7.31 ns
========== ===== ===== ====== =======================

The ripple is therefore as large at the corners as at tt, and it is no artefact of the 0.5 ns step of the first sweep.

What the runs rule out
----------------------

The stages' own ratios are not the cause.
In the same runs the steady stage delays at tt, fast against slow mode, give 6.2, 4.6 and 4.5 for the falling (n source) stages 1, 3 and 5, and 4.0, 4.6 and 5.2 for the rising (p source) stages 2, 4 and 6, so the two stage types have about the same x while their local slopes differ by a factor of three or four.

Holding one side's switches on shows where each side acts.
With only the p switches toggling, the local slope at tt stays between 0.56 and 1.2 for most of the flight and rises to 3.4 to 4.1 only in a window of about 0.4 ns per p stage.
With only the n switches toggling, it rises to 3.4 to 4.8 over about 1.2 ns per n stage and falls to about 0.5 between.
The low stretches of the full sweep are the times at which neither side's switch has much effect, so the timing of the edge there is not held by the stage currents that ctrl changes.

Changes tried
-------------

Three changes were tried on scratch copies of the extracted netlist at tt, and none of them is in the cell.

* Fast sources of 4.0 um (p) and 0.95 um (n) in place of 2.7 and 1.35 um moved the high and low stretches but left a local slope of 1.57 to 5.97 (mean 3.42).
* An lvt input pfet (2.4 by 0.35 um) slowed the fast flight to 12.9 ns and gave a local slope that is negative over most of the flight.
* Sources moved to the output side of the input pair slowed the fast flight to 22.8 ns, and the mode then had almost no effect on the latency.

The cause is not settled yet.
The runs point at a part of each transition that the previous stage's edge times rather than the stage's own sources, which is longer on the p side than on the n side.

The sweep of the chain's bench
-----------------------------

On the extracted chain at tt with 2.5 uA lines, the chain's bench reads x = 4.82 and spans from -7.25 to -1.21 against a mean slope of -3.82, a deviation of 90%.
The stage outputs of a fast edge on the same netlist cross half supply at 1.33, 2.75, 4.13, 5.31, 6.71 and 7.43 ns after the clk edge, and each falling (n source) output begins to move about 1.15 ns before it crosses.
The steep spans (-5 to -7, mode rising 2.8 to 3.9 and 5.3 to 6.4 ns after the clk edge) lie about 0.15 ns ahead of the windows in which stages 3 and 5 fall from their start to half supply (3.0 to 4.1 and 5.5 to 6.7 ns), and the shallow ones (-1.2 to -2.4) lie over the rises of stages 2 and 4.

Where the staircase comes from
------------------------------

The waveforms and a set of scratch runs on the linearity deck (tt, schematic with the drawn chain's wiring as capacitors, where the deviation is 63%) split the ripple into three parts.

* The n switches (gate ctrlb) are cut 0.26 ns before the p switches (gate mode). Driving both from one ideal mode edge lowers the deviation to 55%.
* A series switch between a source and the input pair cuts its current at a gate level that depends on the voltage of up_k or dn_k, and that voltage moves through each transition: up_k falls from vdd to about 1.3 V as the charge it held at the rail dumps into the output, and dn_k rises from 0 to 0.9 V. Ideal switches that act at once bring the deviation to 34 to 40%, and switches moved to the rail side of the sources bring it to 28 to 37%.
* With ideal, simultaneous switches and exactly proportional sources, 34% remains, and removing the wiring on up_k and dn_k does not change it. Switching one stage's sources alone shows that a stage's latency reacts to its switch most steeply at the very start of its transition, while its input transistor is only partly on. In that regime the input transistor, whose gate is the previous stage's slow edge, sets the current, so part of every transition is timed by the stage before and by the charge on the internal nodes, and no switched source times it.

So the staircase is the stage's own: a current-starved inverter fed by a slow edge does not ramp at I/C over the part of its swing that times the next stage.
The switch skew and the switches' cut level add to it and can be removed, but the remaining part needs a stage whose timed swing is set by its sources alone.

Linear chain candidates tried
-----------------------------

Each candidate was a scratch cell on the schematic with the drawn chain's wiring as capacitors, measured on the chain's bench (flight, x and the largest 100 ps span deviation against the 15% limit). None is in the cell.

* Switches moved to the rail side of the sources, the mode and ctrlb inverters four and two times larger, slow sources of l = 1.6 and fast sources widened to bring x back: 42.6% at tt (x 4.68, spans -5.25 to -2.62, flight 7.27 ns), 110% at slow_cold with x at 3.04, and at fast_hot a flight of 11.26 ns and a slow latency long enough that out no longer passed the 20 MHz clock. The longer slow sources no longer track the l = 1 diodes over the corners. With a slower flight the same change gave 27.8%, but x L_f then leaves its budget.
* A minimum restoring inverter after each starved stage, with the stage stacked cascode, input and sources so that the sources' own nodes never reach the output, and new cascode lines: the staircase became a sawtooth of one stage period, about -8 just after each stage starts and -1.3 at its end, so 109.5%, 87.6% and 119.7% at tt, slow_cold and fast_hot and 99 to 123% on five samples at tt (x 4.98, 4.39, 5.43). The restoring inverters with the old stack gave 66% and a three-inverter restore 123%.
* Twelve stages of the same flight, each with its fast sources in four unequal segments (0.165, 0.201, 0.262 and 0.372 of the current) cut in the order n, p, n, p by the eight taps of a starved line from ctrl, with the taps graded for the chain's rate after each cut: 18.9% at tt (x 4.66, spans -4.18 to -2.96, flight 6.56 ns), 47.3% at slow_cold, 26.0% at fast_hot, and 20.3 and 23.6% on two samples at tt, with 254 more devices. x L_f on the chain's bench at fast_hot is 43.0 ns. The residue keeps the staircase's period, because the chain slows with each cut (its two-stage period grows from 1.08 to 5.05 ns as the eight cuts are made), so evenly spaced taps are wrong, and the tap line, whose elements must be four times faster than a stage, does not follow the chain over the corners (tap spacing 0.97 to 1.16 of its target at tt, 1.33 to 1.50 at slow_cold, 0.54 to 1.26 at fast_hot). At the ends the slope spikes to -9 to -20 where the first cut meets the start of stage 1, and rolls off from 0.82 to 0.87 of the flight once the last cut comes after the edge has left.

The best of the three is the segmented chain at 18.9% at tt. A tap line built from cut replica stages, which slows with the chain, and a separate fix for the first stage's spike are the next steps.
What the whole circuit shows, and a next step not yet tried
------------------------------------------------------------

With each path counting on its own ring, the five mismatch samples at tt put the switch at different
points of the staircase: the latency of the measured cycles regressed on the time from the edge's
entry to the mode's rise gives local slopes from -1.30 to -8.17 by sample and parity, and gains from
3.32 to 10.55 (design run `signoff sim signoff/enkjit.toml top --corner tt --samples 5` of the
commit that made each path count on its own ring; doc/failures/top-ring-mismatch-skew.rst).
Sample 2's two parities switch 0.42 ns apart and sit on slopes of -1.70 and -8.17.

All six stages switch at once from one local buffer pair (mode and ctrlb), whose edges take a few
tens of ps. A mode edge that ramps over about one staircase period (2.5 ns at tt) would spread the
switch over the high and low stretches, so the latency against the ctrl time would follow the
staircase averaged over the ramp, and the gain the mean slope (3.65 at tt, x about 4.65). That is a
change of the drawn chain (the buffer pair, and the dbug receivers, which read mode), with new
fall margins to check; it has not been tried.
