enkjit datasheet
================

enkjit is a ring-oscillator entropy source on SKY130 whose sampling clock passes through a jitter
amplifier of latency-controllable buffers. The SoC's 20 MHz clock enters through a kit nand2
gated by enable, runs through a six-stage current-starved chain, and its output (out) clocks a
StrongARM sampler that reads a seven-stage starved ring. A timing generator on sky130_fd_sc_hd
counts the ticks of one of two gated counter rings for each clk edge and switches the chain from
fast to slow mode while the next edge is inside it. An edge that arrives early spends more of its
trip in fast mode and leaves earlier still, so the period jitter of clk is multiplied by the gain.

The LC chain is drawn, and every figure that involves it comes from its extracted netlist. The
bias cell, the counter rings, the fast ring and the sampler are on their schematics with
estimated wire loads. Figures marked *model* come from the real-number model on block runs of the
same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, analog blocks
   * - vdd_logic
     - supply
     - kit cells at the edge of the logic and the logic itself, same range
   * - enable
     - input
     - high for operation, low for power-down
   * - clk
     - input
     - 20 MHz sampling clock, 50% duty
   * - cstart[6:0]
     - input
     - ticks after one measured clk period at which ctrl rises, set at test
   * - cend[6:0]
     - input
     - ticks after the next clk edge, on the other path's ring, at which ctrl falls, unless
       that ring's measured period less 3 ticks comes first; cstart + 16
   * - test_en
     - input
     - high to show the captures on dbug
   * - bit
     - output
     - sampled bit, registered on the rise of clk
   * - bit_valid
     - output
     - bit is valid: warm-up and period measurement done, and that cycle read 2'b10
   * - dbug[1:0]
     - output
     - {chain mode as the edge leaves the last stage, chain mode as it enters the first},
       registered on the rise of clk, 0 while test_en is low

The codes are offsets from the measured period. With N_p whole ticks of ring p in one clk period,
ctrl for the edge after clk(n) rises at tick N_p + cstart of the ring p that clk(n) started. It
falls on the ring p' that clk(n + 1) started, at tick cend or at tick N_p' - 3, whichever comes
first. N_p' - 3 governs only where the ring counts fewer than cend + 3 ticks in a clk period, a
counter period of 2.3 ns or more for the codes found; the fall then comes about 3 ticks before the
next edge. At the corners and samples of CI, cend governs. A code therefore holds for the die, its supply and its temperature to within one
code, and a period difference between the two rings does not move one parity's ctrl against the
other's by more than about one tick. The tester procedure sweeps cstart on the model with
cend = cstart + 16 and sets the die to the centre of the highest group of codes that read 2'b10 on
every cycle.

Operation
---------

After enable rises the bias cell starts, boosts every local line, and releases them. The reset is
released by a two-flop synchroniser on the gated clk. The logic then waits 5 clk periods, so the
rings are first counted 300 ns or more after enable, 30% beyond the bias_settle limit of 230 ns.
It measures the clk period: both counter rings run for 4 periods, and the measurement repeats
until two sums of their counts in a row agree within one tick, at most three rounds. After the
third round the last round's counts stand. Each path takes its own ring's count over 4 as N_e or
N_o, and both are kept while enable stays high. Two rounds give the first bit_valid on the 20th
clk rise after enable, three rounds on the 25th.

For each clk edge one parity path starts its counter ring. run drops as ctrl rises, so each ring
runs about 55 ns and rests about 45 ns. dbug[0] is the chain's switch-gate node (mode) captured by
the entering edge, moved to the clk fall before the next rise registers it, and dbug[1] is mode
captured by out. A good cycle reads 2'b10, and bit_valid is raised only on a good cycle after the
warm-up.

Figures
-------

Every figure in this section is from the CI run of commit 03eccbe: `.ci/run` in a clean clone with an
empty HOME, 87.7 min of wall time on eight cores. The CI runs of commits d890547 and 71592be read
the same figures in every row of the specification. "extracted" is the whole circuit with the LC
chain's extracted netlist and the other blocks on their schematics; "model" is the real-number
model on block runs of the same corner; "schematic" is a block run on schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - limit or budget
     - source
   * - gain
     - 5.06
     - 6.69
     - 6.67
     - at least 3.0; stretch 5 at tt
     - extracted
   * - dbug_misses (cycles)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - minority_bits (of 50 valid bits)
     - 20
     - 18
     - 21
     - at least 10
     - extracted
   * - wakeup_us
     - 0.975
     - 0.975
     - 0.975
     - at most 1.5
     - extracted
   * - active_ua
     - 126.1
     - 80.5
     - 202.1
     - at most 220 at tt
     - extracted
   * - ctrl_rms_ps
     - 2.54
     - 2.86
     - 3.09
     - at most 4
     - extracted
   * - ctrl_history, its standard error
     - 0.0025, 0.0023
     - 0.0066, 0.0028
     - 0.0066, 0.0037
     - at most 0.05
     - extracted
   * - fall_after_exit_ns, fall_before_entry_ns
     - 12.7, 20.1
     - 13.0, 13.5
     - 15.9, 16.5
     - at least 2 and 5
     - extracted
   * - parity_skew_ps
     - -0.1
     - 0.6
     - 0.1
     - 
     - extracted
   * - fit_now_0, fit_before_0 (even cycles)
     - 3.83, -3.08
     - 5.18, -3.84
     - 4.95, -4.15
     - 
     - extracted
   * - model_gain (silent, two-point x)
     - 6.50
     - 5.83
     - 6.02
     - 
     - model
   * - model_error_pct
     - 28.4
     - 12.8
     - 9.7
     - at most 15 at tt
     - model and extracted
   * - model_gain_local (chain's slope at the code)
     - 4.00
     - 6.29
     - 5.43
     - 
     - model
   * - x (chain, 0.3 and 0.6 of the flight)
     - 4.98
     - 4.51
     - 4.64
     - 3.0 or more
     - extracted
   * - x_local (chain at the code)
     - 3.23
     - 4.83
     - 4.23
     - 
     - extracted
   * - L_f, ns
     - 6.80
     - 8.04
     - 7.18
     - 6 to 11
     - extracted
   * - Tc, ns
     - 1.610
     - 1.934
     - 1.847
     - 
     - schematic
   * - L_f / Tc
     - 4.23
     - 4.16
     - 3.89
     - within 10% of tt
     - extracted and schematic
   * - N_e, N_o
     - 31, 31
     - 25, 25
     - 27, 27
     - 
     - model
   * - cstart, cend
     - 2, 18
     - 2, 18
     - 2, 18
     - 
     - model
   * - window_codes
     - 3
     - 4
     - 3
     - at least 3
     - model
   * - switch_fraction
     - 0.53
     - 0.41
     - 0.48
     - 0.15 to 0.85
     - model
   * - fast ring, MHz
     - 548
     - 326
     - 879
     - 300 or more
     - schematic
   * - ring_fraction
     - 0.42
     - 0.28
     - 0.96
     - aim near 0.5
     - schematic
   * - bias start_ns, settle_ns
     - 55.9, 86.9
     - 53.9, 175.9
     - 53.4, 127.2
     - 500, 230
     - schematic
   * - sampler dead zone, ps
     - 5
     - 5
     - 5
     - at most 20
     - schematic
   * - code drift misses (1.62 V, 1.98 V, -20 C, 85 C)
     - 0
     - 0
     - 0
     - 0
     - model

The power-down current at tt is 7.98 nA (off bench, schematic): 6.67 nA of the analog blocks at
worst over enable held low (4.71 nA) and four phases of enable falling, each read 2 us after its drop, and
1.31 nA of library leakage of the 624 cells of the synthesised logic. The limit is 100 nA.

Mismatch samples at tt (five fixed seeds, each with its own block runs and tester code):

.. list-table::
   :header-rows: 1

   * - figure
     - sample 1
     - sample 2
     - sample 3
     - sample 4
     - sample 5
   * - gain
     - 5.38
     - 8.90
     - 5.07
     - 10.67
     - 3.09
   * - dbug_misses
     - 0
     - 0
     - 0
     - 0
     - 0
   * - minority_bits
     - 18
     - 22
     - 18
     - 18
     - 23
   * - wakeup_us
     - 0.975
     - 0.975
     - 0.975
     - 0.975
     - 0.975
   * - ctrl_rms_ps
     - 2.53
     - 2.61
     - 2.70
     - 2.83
     - 2.68
   * - ctrl_history
     - 0.0071
     - 0.0066
     - 0.0064
     - 0.0065
     - 0.0076
   * - parity_skew_ps
     - 906
     - -421
     - -703
     - 185
     - -163
   * - model_gain, two-point x
     - 6.73
     - 6.88
     - 6.16
     - 6.23
     - 6.76
   * - x_local
     - 6.65
     - 2.59
     - 6.56
     - 2.42
     - 3.12
   * - Tc, ns
     - 1.792
     - 1.877
     - 1.487
     - 1.572
     - 1.609
   * - window_codes
     - 4
     - 3
     - 4
     - 3
     - 3
   * - cstart
     - 2
     - 3
     - 2
     - 3
     - 2
   * - switch_fraction
     - 0.35
     - 0.59
     - 0.43
     - 0.58
     - 0.53
   * - fast ring, MHz
     - 517
     - 532
     - 523
     - 530
     - 552
   * - fall_after_exit_ns, fall_before_entry_ns
     - 13.6, 20.7
     - 13.6, 14.1
     - 14.0, 19.1
     - 22.1, 13.2
     - 13.5, 18.9
   * - N_e, N_o
     - 27, 27
     - 26, 26
     - 33, 33
     - 31, 31
     - 31, 31
   * - bias start_ns, settle_ns
     - 56.0, 181.1
     - 58.9, 202.3
     - 54.3, 144.9
     - 56.7, 194.0
     - 54.8, 157.5

Run cost
--------

CPU time of CI's benches in the CI run of commit d890547 (`.ci/run` in a clean clone with an empty
HOME, 65.7 min of wall time on eight cores, the same figures as the run of 03eccbe), from the
processes' own accounting sampled every 15 s and grouped by the bench that started them (the top
bench prints its own, cpu_min), and the whole run's from `time`:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU time
     - share
   * - top (whole circuit with its block runs)
     - 8
     - 402.0 min
     - 88.8%
   * - drift
     - 3
     - 22.4 min
     - 4.9%
   * - off
     - 1
     - 15.6 min
     - 3.4%
   * - sampler
     - 3
     - 3.6 min
     - 0.8%
   * - lcchain configuration (bench, fault, DRC, LVS, extraction)
     - 3
     - 2.4 min
     - 0.5%
   * - the rest: set-up, layout, logic builds, unit tests, bias runs, processes under 15 s
     -
     - 6.9 min
     - 1.5%
   * - all of CI (`time`, user and system)
     -
     - 452.9 min
     - 100%

A top run took 46.1 to 54.2 min of CPU (cpu_min), with the eight runs sharing the eight cores.
The CI run of commit 71592be, with no other runs on the machine, took 76.4 min of wall time and
544.4 min of CPU, its top runs 57.5 to 64.5 min each (480.4 min together): the same runs vary by
about a fifth from one CI run to the next. `make run` in a fresh clone with an empty HOME took
53.5 min of wall time and 53.4 min of CPU, set-up and block runs included, with three other
whole-circuit runs on the machine. The budgets are 40 min a run, 60 min of wall time and 340 min
of CPU for CI, and 45 min for `make run` (pending top_cpu_time).


Design runs outside CI
----------------------

- Convergence of the gain with the integrator and the step, and the profile of a whole-circuit
  run: doc/design_runs.rst.
- The whole circuit at 1.98 V with the code found at 1.8 V and 27 C: doc/design_runs.rst.
- The blocks and the tester's window at three crossings of the ranges, and the whole circuit at
  ff, 1.98 V, 85 C, high R and C: doc/crossings.rst.
- The fast ring's own jitter at each corner (estimate from .noise), and streams of 10^5 bits from
  the model with the health tests and their Markov min-entropy estimate: doc/streams.rst.

The LC chain's own configuration (signoff/lcchain.toml, extracted chain, 2.5 uA lines from the
bench, same CI run) gives x of 4.69, 4.45 and 3.38 at tt, slow_cold and fast_hot, and L_f of
7.62 ns at tt. DRC and LVS pass in that run.

Notes on the figures:

- gain is the rms of the out period deviations over that of the clk period deviations on the same
  50 cycles, each taken from the mean of its own parity. The clk is 53 seeded periods of 50 ns
  with 20 ps rms Gaussian jitter (seed 20261222), followed by 20 history-probe periods of
  50 ns +- 0.5 ns (seed 20261223), after 25 plain periods for the wake-up.
- minority_bits shows that the sampler follows the ring, not how much entropy a bit holds.
- The chain's latency falls along a staircase of two stage delays against the switch time, so
  the gain depends on where in a stage the code puts ctrl (doc/failures/lcchain-slope-ripple.rst);
  x_local is the chain's slope at the code.
- ctrl_rms_ps is mostly the bridges' quantisation of ctrl at the 10 ps step (doc/design_runs.rst).
- active_ua is the mean supply current of the analog blocks over the measured cycles. Logic power
  from the routed netlist is not available yet.

Plots
-----

.. image:: lcchain_layout.png

The drawn LC chain: identical stage tiles in one orientation with a dummy at each end, the ctrl
and bias rails along the row, and the two line capacitors above and below (layout/lcchain.py).

doc/plots.py (``make plots``) draws the output against the input period deviation and the latency
against the ctrl time from a finished typical run; neither is drawn for this design yet.
