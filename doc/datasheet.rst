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

Every figure on this page is from the CI run of commit 2a7d741 (`.ci/run` in a clean clone with
an empty HOME, 105 min of wall time on eight cores), unless a line names another run. The typical
and corner figures are the same as in the CI run of db63a9d, whose logic counted one N for both
paths: with matched rings both paths count the same ticks. The LC chain
is its extracted netlist in every whole-circuit run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - limit or budget
     - source
   * - gain
     - 4.98
     - 6.44
     - 7.01
     - at least 3.0; stretch 5 at tt
     - extracted
   * - dbug_misses (cycles)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - minority_bits (of valid_bits)
     - 21 of 50
     - 23 of 50
     - 25 of 50
     - at least 10
     - extracted
   * - wakeup_us
     - 1.125
     - 1.125
     - 1.125
     - at most 1.5
     - extracted
   * - active_ua
     - 126.1
     - 80.5
     - 202.1
     - at most 220 at tt
     - extracted
   * - ctrl_rms_ps
     - 2.87
     - 2.76
     - 2.89
     - at most 4
     - extracted
   * - ctrl_history (standard error)
     - 0.0041 (0.0020)
     - 0.0104 (0.0003)
     - 0.0070 (0.0040)
     - at most 0.05
     - extracted
   * - fall_after_exit_ns, fall_before_entry_ns
     - 12.7, 20.1
     - 13.0, 13.5
     - 15.9, 16.5
     - at least 2 and 5
     - extracted
   * - parity_skew_ps
     - -1.2
     - 1.9
     - -0.1
     -
     - extracted
   * - model_gain (silent model, two-point x)
     - 6.50 (30.5% high)
     - 5.83
     - 6.02
     - within 15% at tt
     - model
   * - model_gain with the chain's slope at the code
     - 4.00
     - 6.23
     - 5.43
     -
     - model
   * - x (chain block run, 0.3 and 0.6 of the flight)
     - 4.98
     - 4.51
     - 4.64
     - 3.0 or more
     - extracted
   * - x_local (chain block run at the code)
     - 3.23
     - 4.79
     - 4.23
     -
     - extracted
   * - L_f (clk to out, fast mode)
     - 6.80 ns
     - 8.04 ns
     - 7.18 ns
     - 6 to 11 ns
     - extracted
   * - Tc, counter period
     - 1.61 ns
     - 1.93 ns
     - 1.85 ns
     -
     - schematic
   * - L_f / Tc
     - 4.23
     - 4.16 (-1.6%)
     - 3.89 (-8.0%)
     - within 10% of tt
     - extracted and schematic
   * - N_e and N_o, ticks in one clk period (model, whose two rings share one period)
     - 31
     - 25
     - 27
     -
     - model
   * - window_codes, cstart, cend
     - 3, 2, 18
     - 4, 2, 18
     - 3, 2, 18
     - at least 3
     - model
   * - fast ring
     - 548 MHz
     - 326 MHz
     - 879 MHz
     - 300 MHz or more
     - schematic
   * - bias start_ns, settle_ns
     - 56, 87
     - 54, 176
     - 53, 127
     - 500, 340
     - schematic
   * - sampler dead zone
     - 5 ps
     - 5 ps
     - 5 ps
     - at most 20 ps
     - schematic
   * - code drift misses (1.62 V, 1.98 V, -20 C, 85 C)
     - 0 (code 2)
     - 0 (code 3)
     - 0 (code 2)
     - 0
     - model
   * - whole-circuit CPU time (52 to 54 min on the machine of the CI run of db63a9d)
     - 87.2 min
     - 82.6 min
     - 85.3 min
     - 30 min aim
     - one thread

Mismatch samples at tt (five fixed seeds, each with its own tester code). The local slope is the
latency of the measured cycles regressed on the time from the edge's entry to the mode's rise,
read by a scratch script from the waveforms of the design run `signoff sim signoff/enkjit.toml top
--corner tt --samples 5` on the same sources and seeds, whose top-bench figures equal the CI run's.

.. list-table::
   :header-rows: 1

   * - sample
     - gain
     - dbug misses
     - parity skew
     - fall after exit
     - local slope at the switch, by parity
     - Tc
     - code
   * - 1
     - 4.86
     - 0
     - -0.90 ns
     - 13.7 ns
     - -3.06 / -2.71
     - 1.79 ns
     - 2
   * - 2
     - 9.31
     - 0
     - 0.42 ns
     - 13.6 ns
     - -1.70 / -8.17
     - 1.88 ns
     - 3
   * - 3
     - 5.16
     - 0
     - 0.70 ns
     - 14.0 ns
     - -4.12 / -1.30
     - 1.49 ns
     - 2
   * - 4
     - 10.55
     - 0
     - -0.19 ns
     - 22.2 ns
     - -7.20 / -6.38
     - 1.57 ns
     - 3
   * - 5
     - 3.32
     - 0
     - 0.16 ns
     - 13.5 ns
     - -1.35 / -1.96
     - 1.61 ns
     - 2

Over the samples, ctrl_rms read 2.69 ps to 3.03 ps, ctrl_history 0.0021 to 0.0114, the fall before
entry 13.2 ns to 20.7 ns, the window 3 or 4 codes, the wake-up 1.125 us, and minority bits 15 to 23
of 50. The gain follows the chain's local slope where the code puts the switch: the fit printed by
the top bench (fit_now, fit_before) gives out(n) = (1 + |s'|) in(n) - |s| in(n-1) on every sample,
the form behind the gain equation, so the spread from 3.32 to 10.55 is the chain's latency staircase
(doc/failures/lcchain-slope-ripple.rst), not an artefact of the timing. With one N for both paths
(the CI run of db63a9d) three samples read gains of 2.29 to 2.58 and sample 4 missed dbug on 25
cycles (doc/failures/top-ring-mismatch-skew.rst).

The power-down current is 7.6 nA at tt: 6.7 nA of the analog blocks at worst over enable held low
and four phases of enable falling (off bench), and 1.0 nA of library leakage of the synthesised
logic.

The drift bench on the model finds the code at 1.8 V and 27 C and reads 2'b10 on every cycle at
1.62 V, 1.98 V, -20 C and 85 C with it, at the tt, slow_cold and fast_hot processes; the logic
measured 34, 25, 30 and 30 ticks in a clk period at tt.

Design runs outside CI (doc/design_runs.rst, doc/crossings.rst); whole-circuit runs on the extracted
chain with the other blocks on their schematics:

- The whole circuit at 1.98 V with the code found at 1.8 V and 27 C (make drift, commit a590b7c)
  read no dbug miss, a gain of 7.60 and fall margins of 9.75 ns and 14.39 ns.
- The gain with trapezoidal integration (bench top_trap of make converge, commit 5e0d2c9) read 5.09, 2.3% above the
  gear run's 4.98, with the out periods of the same cycles correlated at 0.987.
  With a 5 ps maximum step it read 4.99, 0.3% above (bench top_step5 of make converge, commit a590b7c). There ctrl_rms
  fell from 2.87 ps to 1.40 ps, so most of the ctrl rms that CI reads comes from the time step.
- make crossings (commit a590b7c): the bias cell starts within 63 ns and the sampler's dead zone
  stays at 5 ps at all three crossings (schematics), and x stays at 4.14 or more (extracted chain),
  but at ff, 1.98 V, 85 C, high R and C the tester's window is one code (model, on those block
  runs; pending crossing_window, doc/failures/crossing-window-fixed-width.rst).

The LC chain's own configuration (signoff/lcchain.toml, extracted chain, 2.5 uA lines from the
bench, CI run of commit 2a7d741) gives x of 4.69, 4.45 and 3.38 at tt, slow_cold and fast_hot, and L_f of
7.62 ns at tt. DRC is clean in KLayout's and Magic's rules, LVS matches, the area is 1718 um2
(62.2 um by 27.7 um) and the wiring capacitance 177 fF (figures of the chain's designer runs,
unchanged layout).

Notes on the figures:

- gain is the rms of the out period deviations over that of the clk period deviations on the same
  50 cycles, each taken from the mean of its own parity. The clk is 53 seeded periods of 50 ns
  with 20 ps rms Gaussian jitter (seed 20261222), followed by 20 history-probe periods of
  50 ns +- 0.5 ns (seed 20261223).
- minority_bits shows that the sampler follows the ring, not how much entropy a bit holds.
- The chain's latency falls along a staircase of two stage delays against the switch time, so
  the gain depends on where in a stage the code puts ctrl (doc/failures/lcchain-slope-ripple.rst):
  x_local, the chain's slope at the code, runs from 2.4 to 6.6 over the samples.
- The wake bench (`signoff sim benches/design.toml cntring_wake`, a design run, not CI), run on
  the ring before its sources were widened by 4.5%, showed the two rings' counts agreeing in the
  second window at tt and fast_hot and in the third at slow_cold. The CI run's wake-up of 1.125 us
  at every corner and sample means that they agreed in the second window everywhere there.
- active_ua is the mean supply current of the analog blocks over the measured cycles. Logic power
  from the routed netlist is not available yet.

Plots
-----

.. image:: lcchain_layout.png

The drawn LC chain: identical stage tiles in one orientation with a dummy at each end, the ctrl
and bias rails along the row, and the two line capacitors above and below (layout/lcchain.py).

doc/plots.py (``make plots``) draws the output against the input period deviation and the latency
against the ctrl time from a finished typical run; neither is drawn for this design yet.
