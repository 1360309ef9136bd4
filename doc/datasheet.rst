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
     - ticks after the next clk edge, on the other path's ring, at which ctrl falls; cstart + 16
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

The codes are offsets from the measured period. With N whole ticks in one clk period, ctrl for
the edge after clk(n) rises at tick N + cstart of the ring that clk(n) started, and falls at tick
cend of the ring that clk(n + 1) started. A code therefore holds for the die, its supply and its
temperature to within one code. The tester procedure sweeps cstart on the model with cend =
cstart + 16 and sets the die to the centre of the highest group of codes that read 2'b10 on every
cycle.

Operation
---------

After enable rises the bias cell starts, boosts every local line, and releases them. The reset is
released by a two-flop synchroniser on the gated clk. The logic then waits 8 clk periods, which
covers the slowest settle time of the local lines (328 ns at slow_cold over five mismatch samples
of the bias bench) with 30% margin, and measures the clk period: both counter rings run for 4
periods, and the sum of their counts is taken until two sums in a row agree within one tick. N is
that sum over 8, and it is kept while enable stays high.

For each clk edge one parity path starts its counter ring. run drops as ctrl rises, so each ring
runs about 55 ns and rests about 45 ns. dbug[0] is the chain's switch-gate node (mode) captured by
the entering edge, moved to the clk fall before the next rise registers it, and dbug[1] is mode
captured by out. A good cycle reads 2'b10, and bit_valid is raised only on a good cycle after the
warm-up.

Figures
-------

The whole-circuit figures below are from the integration runs of the top bench (`signoff sim` at
each corner on a scratch configuration over the blocks of this revision, with a warm-up of five
clk periods where the logic now waits eight, and without ngspice's hsa compatibility mode, which
the bench now uses). The LC chain is its extracted netlist in every run. The CI run of the final
commit had not finished when this page was written.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - fast_hot
     - limit or budget
     - source
   * - gain
     - 6.04
     - 6.36
     - at least 3.0; stretch 5 at tt
     - extracted
   * - dbug_misses (cycles)
     - 0
     - 0
     - 0
     - extracted
   * - minority_bits
     - 24
     - 17
     - at least 10
     - extracted
   * - wakeup_us
     - 0.975
     - 1.225
     - at most 1.5
     - extracted
   * - active_ua
     - 126.9
     - 202.8
     - at most 220 at tt
     - extracted
   * - ctrl_rms_ps
     - 2.75
     - 2.73
     - at most 4
     - extracted
   * - ctrl_history (standard error)
     - 0.0055 (0.0045)
     - 0.0076 (0.0015)
     - at most 0.05
     - extracted
   * - fall_after_exit_ns, fall_before_entry_ns
     - 12.3, 20.2
     - 11.2, 16.0
     - at least 2 and 5
     - extracted
   * - parity_skew_ps
     - 0.5
     - -0.8
     -
     - extracted
   * - model_gain (silent model, two-point x)
     - 6.50
     - 6.02
     - within 15% at tt
     - model
   * - model_gain with the chain's slope at the code
     - 4.09
     - 7.83
     -
     - model
   * - x (chain block run, 0.3 and 0.6 of the flight)
     - 4.98
     - 4.64
     - 3.0 or more
     - extracted
   * - L_f (clk to out, fast mode)
     - 6.80 ns
     - 7.19 ns
     - 6 to 11 ns
     - extracted
   * - Tc, counter period
     - 1.61 ns
     - 1.89 ns
     -
     - schematic
   * - L_f / Tc
     - 4.22
     - 3.80
     - within 10% of tt
     - extracted and schematic
   * - N, ticks in one clk period (model)
     - 31
     - 26
     -
     - model
   * - window_codes, cstart, cend
     - 3, 2, 18
     - 4, 2, 18
     - at least 3
     - model
   * - fast ring
     - 548 MHz
     - 879 MHz
     - 300 MHz or more
     - schematic
   * - bias start_ns, settle_ns
     - 56, 87
     - 53, 127
     - 500, 340
     - schematic

At slow_cold the chain gave L_f of 8.10 ns and x of 4.30, the counter ring Tc of 2.22 ns (L_f/Tc
of 3.65, 13% below tt), the fast ring 326 MHz, the bias start 54 ns and settling 176 ns, and the
model's sweep a window of 4 codes. The whole circuit did not run its gain cycles there: the two
ring counts of the period measurement agreed only about 2.0 us after enable, so the first measured
cycles had no ctrl and the top bench stopped without figures. Over five mismatch samples of the
bias bench at slow_cold the local lines settled in 244 ns to 328 ns.

The drift bench on the model (tt process, code 2 found at 1.8 V and 27 C) read 2'b10 on every
cycle at 1.62 V, 1.98 V, -20 C and 85 C, where the logic measured 34, 25, 30 and 30 ticks in a
clk period.

The LC chain's own configuration (signoff/lcchain.toml, extracted chain, 2.5 uA lines from the
bench) gives x of 4.69, 4.45 and 3.38 at tt, slow_cold and fast_hot, and L_f of 7.62 ns at tt.
DRC is clean in KLayout's and Magic's rules, LVS matches 70 devices and 10 ports, the area is
1718 um2 (62.2 um by 27.7 um) and the wiring capacitance 177 fF.

Notes on the figures:

- gain is the rms of the out period deviations over that of the clk period deviations on the same
  50 cycles, each taken from the mean of its own parity. The clk is 53 seeded periods of 50 ns
  with 20 ps rms Gaussian jitter (seed 20261222), followed by 20 history-probe periods of
  50 ns +- 0.5 ns (seed 20261223).
- minority_bits shows that the sampler follows the ring, not how much entropy a bit holds.
- The chain's latency falls along a staircase of two stage delays against the switch time, so
  the gain depends on where in a stage the code puts ctrl (doc/failures/lcchain-slope-ripple.rst).
- active_ua is the mean supply current of the analog blocks over the measured cycles. Logic power
  from the routed netlist is not available yet.

Plots
-----

.. image:: lcchain_layout.png

The drawn LC chain: identical stage tiles in one orientation with a dummy at each end, the ctrl
and bias rails along the row, and the two line capacitors above and below (layout/lcchain.py).

.. image:: gain_tt.png

Output against input period deviation at tt, 50 cycles of the top bench's run.

.. image:: latency_tt.png

Out rise against ctrl rise, both after the clk edge, at tt. The slope is 1 - x.

The two PNG files are generated by doc/plots.py (``make plots``) from the top bench's tt run.
They are still those of the first revision's CI run (commit a96102a) and have not been made again
for this revision.
