Design runs outside CI: run cost, convergence and code drift
=============================================================

Whole-circuit runs that CI does not make, each at tt on the extracted LC chain with the other
blocks on their schematics, on one thread.

Run cost
--------

Where a tt whole-circuit run spends its time, from ngspice's own statistics (`rusage all` in
benches/top/whole.sp, printed by the top bench as sim_*) and its event dump (eprvcd). Before: the
design of commit 046dfed (Gear, 10 ps, Sparse 1.3, 5.25 us, warm-up of 8 periods), run with those
two lines added, with one to three other runs beside it. After: the step study's reference run
below (KLU, 10 ps, 5.05 us), with four to six other whole-circuit runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - time points (rejected)
     - 528,467 (820)
     - 508,360 (790)
   * - Newton iterations a point
     - 3.34
     - 3.35
   * - transient CPU time
     - 3146 s
     - 3794 s
   * - CPU time a point
     - 5.95 ms
     - 7.46 ms
   * - device evaluation (load)
     - 68.3%
     - 72.7%
   * - matrix factor and solve
     - 22.6%
     - 13.1%
   * - truncation error and the rest (bridges, d_cosim, output)
     - 9.1%
     - 14.2%
   * - events through the bridges and d_cosim (of them ticks)
     - 7,869 (6,436)
     - 7,765 (6,370)
   * - circuit equations
     - 3,382
     - 3,382
   * - top bench CPU time, block runs and tester included
     - 61 min
     - 70.5 min

The events are about one for every 60 time points, so the bridges and the co-simulation cost
little; the cost is the device evaluation at nearly every point sitting at the maximum step. The
per-point cost depends on the load of the machine: the new deck at 12 ps took 5.25 ms a point and
45.5 min for the whole top bench with two to four other runs beside it, and 7.0 to 7.6 ms a point
at 10 and 11 ps with four to six. KLU cuts the matrix work to about half; the points and the
load of the machine decide the rest.

Devices of each block in the whole-circuit deck (counted from the run's netlist; nodes are each
block's internal nets, not counting the devices' own):

.. list-table::
   :header-rows: 1

   * - block
     - kit transistors
     - kit capacitors and resistors
     - other capacitors
     - nodes
   * - LC chain, extracted
     - 84
     - 2
     - 302 (parasitics)
     - 216
   * - bias cell
     - 148
     - 2
     - 30
     - 30
   * - counter ring (two)
     - 107 each
     - 4 each
     - 25 each
     - 59 each
   * - fast ring
     - 54
     - 2
     - 14
     - 30
   * - sampler
     - 22
     -
     - 7
     - 12
   * - kit logic cells at the edge of the logic and in the bench (19 cells)
     - 98
     -
     -
     -

Cuts tried on a 1.6 us tt run of the same deck (the old design; one to three such runs shared the
cores, so the times compare only roughly):

.. list-table::
   :header-rows: 1

   * - deck
     - time points (rejected)
     - CPU time
     - result
   * - Gear, 10 ps, Sparse (before)
     - 160,856 (226)
     - 832 s
     - reference
   * - KLU, 10 ps
     - 160,859 (229)
     - 670 s
     - edges within 0.03 ps of the reference; kept
   * - KLU, 12 ps
     - 134,425 (350)
     - 637 s
     - taken to the step study below
   * - KLU, 10 ps, device bypass
     - 160,777 (216)
     - 567 s
     - bit_valid 250 ns late, mode edges lost (doc/failures/top-run-bypass.rst)
   * - Gear, 20 ps
     - 85,756 (3,454)
     - 511 s
     - ctrl would carry about 5.8 ps rms, the step over the square root of 12
   * - Gear, 100 ps, steps left to the truncation error
     - 80,457 (25,034)
     - 521 s
     - steps of 20 ps on average, too coarse for ctrl

The block runs now start 200 ns earlier (chain and counter ring at 260 ns, fast ring read from
300 ns), 30% and more after the slowest settling of the local lines (bias_settle). The block
figures of the blocks bench at tt and slow_cold (`signoff sim benches/design.toml blocks`) moved by
0.07% or less. The off bench keeps its 200 ps step (doc/failures/off-bench-coarse-step.rst), takes
KLU, and starts each enable pulse right after the read before it: held low and the first two
phases read as before (4.71, 6.62 and 6.67 nA at tt), while the two later phases read 5.6 nA
against 6.2 and 6.7 nA before, since the currents read 2 us after a drop still carry the history
of the pulses before it.

Steep copies of the receiver outputs at the bridges were tried on the first 0.7 us of the tt
whole-circuit deck, with the code and clock files of the top bench's tt run folder from the CI
run of commit 32390f0 (each run on one thread, four to six runs sharing the cores). Each copy is a
behavioural source, vdd/2 (1 + tanh(g (v - vdd/2))), loaded by 1 pF, so the truncation error
shortens the step around every crossing and the bridge posts its event close to it. The lag is
the time from the receiver's crossing, interpolated, to the event, given as its rms about its
mean, for the even counter ring's ticks (140 rises and 139 falls):

.. list-table::
   :header-rows: 1

   * - deck
     - time points (rejected)
     - CPU time
     - lag rms, rise and fall
   * - KLU, 10 ps (the deck)
     - 70,309 (85)
     - 1,159 s
     - 2.59 ps, 2.62 ps
   * - KLU, 20 ps
     - 36,945 (1,155)
     - 696 s
     - 3.92 ps, 5.42 ps
   * - KLU, 10 ps, copies with g = 10/V
     - 87,040 (4,779)
     - 1,466 s
     - 0.04 ps, 0.12 ps
   * - KLU, 20 ps, g = 10/V
     - 54,185 (5,802)
     - 993 s
     - 0.05 ps, 0.13 ps
   * - KLU, 20 ps, g = 3/V
     - 54,436 (6,325)
     - 1,009 s
     - 0.13 ps, 0.09 ps
   * - KLU, 20 ps, g = 1.5/V
     - 49,063 (5,116)
     - 951 s
     - 0.32 ps, 0.24 ps
   * - KLU, 30 ps, g = 3/V
     - 48,678 (9,461)
     - 933 s
     - 0.14 ps, 0.21 ps

The copies take out the bridges' quantisation, but the short and rejected steps around the
about 560 tick edges of this span cost 12,000 to 17,000 points, so the 20 ps deck with them
saves only 18% of the CPU time of the 10 ps deck here, where both rings run through the
measurement rounds. The gain's convergence at 20 ps with the copies was not run, and they are
not in the deck.

A ctrl output stage in kit cells was tried at tt on the whole 5.05 us of the deck, with the top
bench's code (cstart 2, cend 18) and clock of a `make run` of commit 5201ab6: a dfrtp_1 on each
ring's tick receiver took an arm that the logic raised one tick before the target, and an xor2 and
an or2 rebuilt ctrl from it and the logic's fall toggle, so that ctrl's rise no longer waited for a
time point. The three runs shared the cores with each other and one or two more, so their times
compare roughly:

.. list-table::
   :header-rows: 1

   * - deck
     - time points (rejected)
     - Newton iterations a point
     - CPU time
     - gain
     - ctrl_rms
   * - the deck (KLU, 10 ps), `make run`
     - 508,360 (794)
     - 3.35
     - 3,675 s
     - 5.035
     - 2.57 ps
   * - with the stage, 10 ps
     - 510,130 (2,043)
     - 3.42
     - 5,041 s
     - 4.810
     - 9.14 ps
   * - with the stage, 20 ps
     - 305,500 (32,808)
     - 3.99
     - 3,325 s
     - 4.997
     - 9.97 ps

The stage's 74 transistors, clocked on every tick, made each point cost about a third more, and at
20 ps the steps were set by the truncation error around the rings' and the fast ring's edges (the
first 0.7 us took 38,376, 33,488 and 32,699 points at a maximum step of 20, 40 and 80 ps), with
more iterations a point, so the 20 ps run cost 10% less than the deck. ctrl's rise alternated by
about 9 ps from one use of a ring to the next, at 10 ps as at 20 ps: the arm and fall toggles bring
the rise through the flop's rising and falling output and the xor's two input edges in turn. The
gain at 20 ps is 3.9% above that at 10 ps. Looser tolerances (abstol 1e-10 A, vntol 10 uV, reltol
2e-3, on the deck at 10 ps) left the points of the first 0.4 us as they were, and cut its Newton
iterations by at most 5% and its time by at most 2%. The stage is not in the design.

The cost of CI's benches is in the datasheet (Run cost).

Time step and integrator (make converge)
----------------------------------------

The gain must not move with the integrator or the time step. For each maximum step the top bench
ran with Gear, with trapezoidal integration and at half the step; the block runs, the tester and the
code (cstart 2, cend 18) are the same in every run, so only the whole-circuit run differs.
`python3 -m enkjit.converge` compares each with the Gear run cycle by cycle on the same 50 measured
clk periods. The runs are `python3 -m enkjit.top [--method trap] [--max-step S]` under `signoff sim`
at tt with the configuration of benches/design.toml, made from the sources of the commit that set
the KLU deck, before its block runs were moved 200 ns earlier (which leaves these block figures
and the code as they are).

.. list-table::
   :header-rows: 1

   * - maximum step
     - Gear gain
     - trapezoidal, change
     - half the step, change
     - ctrl_rms_ps, Gear
     - rms out difference, trapezoidal and half step
   * - 12 ps
     - 5.099
     - 4.876, -4.4%
     - 5.069 (6 ps), -0.6%
     - 3.95
     - 23.5 ps, 17.7 ps
   * - 11 ps
     - 5.192
     - 5.073, -2.3%
     - 5.003 (5.5 ps), -3.6%
     - 3.11
     - 20.2 ps, 14.7 ps
   * - 10 ps
     - 5.061
     - 5.118, +1.1%
     - not run at 5 ps; 5.003 (5.5 ps), -1.2%
     - 2.54
     - 14.2 ps, 16.1 ps (5.5 ps)

The out period deviations of the same cycles have an rms of 110 to 113 ps, and the differences
between runs (14 to 24 ps) are the runs' numerical noise, most of it ctrl's quantisation by the
bridges. It adds in quadrature and moves the 50-cycle gain by a few percent either way. At 12 ps
the trapezoidal run moves the gain by 4.4%, and at 11 ps the run at 5.5 ps moves it by 3.6%, both
outside the 3% asked, so neither step is taken. At 10 ps the trapezoidal run moves the gain by
+1.1%; the run at 5 ps was stopped unfinished for want of time, and the nearest, at 5.5 ps, reads
-1.2%. The deck takes 10 ps, with ctrl_rms at 2.54 ps against the 4 ps row. Cycle by cycle the mechanism is the same
in every run: each out period is about 3.7 to 4.3 times its own clk period less 2.7 to 3.1 times
the one before (fit_now, fit_before), as the chain switched at a fixed time after the earlier edge
gives. The gain of one parity's 25 cycles moves by up to 5.9% (even cycles, trapezoidal at 11 ps).
The 10 ps and 11 ps runs took 65 to 71 min of CPU each, the 5.5 ps run 119 min.

Warm-up length and the parity paths
-----------------------------------

From the CI run of commit 046dfed (warm-up of 8 periods) to that of d890547 (5 periods) the tt gain
moved within the step's tolerance, but two samples moved by more: sample 1 from 4.86 to 5.38,
sample 5 from 3.32 to 3.09, and every sample's parity_skew_ps kept its size and changed its sign
(906 ps at sample 1 in the run of d890547). The parity flop toggles only in operation, which
begins after the warm-up and the measurement, so 3 fewer periods of warm-up (an odd number) hand
the bench's even clk edges to the other path. Each path's ring has its own mismatch and lands its
switch on its own step of the chain's latency staircase, so a sample's gain follows the path that
serves each cycle. The run that tests this is the d890547 top bench with the warm-up at 8 periods
and the run at 5.25 us (`signoff sim signoff/enkjit.toml top --corner tt --samples 2`):

.. list-table::
   :header-rows: 1

   * - figure
     - 046dfed CI, 8 periods, Gear
     - d890547 CI, 5 periods, KLU
     - d890547 with 8 periods, KLU
   * - gain at tt
     - 4.98
     - 5.06
     - 4.92
   * - gain, sample 1 and sample 2
     - 4.86, 9.31
     - 5.38, 8.90
     - 4.86, 9.32
   * - parity_skew_ps, sample 1 and sample 2
     - the sizes of d890547's, the signs opposite
     - 906, -421
     - -904, 421
   * - wakeup_us
     - 1.125
     - 0.975
     - 1.125

With the old warm-up the samples read their old gains and skews, so the move is the parity
assignment and not the step, the integrator or the fall rule. Which path serves which cycle
depends on the warm-up and the number of measurement rounds, and so does a sample's gain; the
datasheet's figures hold for the logic as it is (doc/failures/top-parity-assignment.rst). The
jitter_gain_stretch row at tt (5) is met at 5.06 by this assignment and reads 4.92 with the other
one.

Code drift on the whole circuit (make drift)
--------------------------------------------

`make drift` runs the whole circuit at 1.98 V with the code found at 1.8 V and 27 C; its figures
are in the datasheet (Code drift).
