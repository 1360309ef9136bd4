Design review
=============

The plan of enkjit was reviewed before design work by reviewers who had only the requirements
and the plan. They worked concrete cases through it by hand, from the kit's Liberty and models
and from the simulator's sources, and reported only faults that they could show. A second
reading of the plan added the last two cases. The table keeps each failing case, its severity,
the fix, and the test or run that covers it. Where nothing covers a case yet, the table says so,
and the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - With default thresholds an adc_bridge posts an unknown level between 0.1 V and 0.9 V,
       and a Verilog posedge fires on 0 to x and again on x to 1. The parity toggles twice,
       every tick counts twice, and the gain reads about 1.
     - blocks the gain, dbug and function rows
     - Every adc_bridge has in_low = in_high = vdd/2. The bench wrapper of the logic raises a
       sticky flag when any input is unknown, and the top bench fails on that flag.
     - top bench at tt (dbug_misses, and the unknown flag ends the run with an error). The
       logic bench's unknown-output check is not built yet.
   * - 2
     - A model that takes a from the latency ratio gives 7.65 at x = 4.5, while the silent
       transistors give 5.70.
     - blocks model_match or model_equation
     - The top bench compares the silent model (a = 0) with the silent transistors. The model
       bench with ring jitter and the equation check come with the model bench.
     - model_match in the top bench; model_equation not covered yet
   * - 3
     - A clk that keeps running in power-down clocks the synchroniser and the receiver, about
       11 times the power-down limit.
     - blocks powerdown_current
     - The clk pin's only load is a kit nand2 gated by enable, ahead of the chain, the receiver
       and every flop.
     - off bench, clk running at 20 MHz with enable held low
   * - 4
     - A fixed width of 12 codes leaves about 2.5 codes of window, and the model lacks the
       interface delay from clk to ctrl.
     - blocks dbug_window at fast_hot
     - Width 14. d_cosim's delay, every bridge delay and every dac ramp are set. The model takes
       the clk, ctrl, run, tick and out delays from block runs at the same corner.
     - top bench prints window_codes and code_margin_ns at each corner
   * - 5
     - With a clk period that holds a whole number of fast-ring periods every sample lands on
       the same ring phase, so minority_bits shows the beat and not the jitter.
     - blocks function_typical near an integer ratio
     - The fast ring aims at a fractional ratio near 0.5. The datasheet says that the row shows
       function, not entropy.
     - top bench prints ring_fraction at each corner
   * - 6
     - The count-and-compare path at the tick rate is 2.4 to 2.9 ns at the slow libraries,
       against a tick period of 1.5 to 2.7 ns.
     - blocks setup_slack and dbug_window
     - A Johnson prescaler carries the count. Only the final phase select and the ctrl flop run
       at the tick rate.
     - the prescaler is in rtl/enkjit_count.sv. Its slack is not covered yet (flow bench not
       built).
   * - 7
     - Two adjacent ring taps are both high or both low for about 240 ps of each period, where
       the offset decides or nothing does.
     - costs bias and entropy
     - The sampler compares one tap with its complement from a single-to-differential stage.
     - sampler bench, dead_zone_ps against the project's row of 20 ps
   * - 8
     - enable falling while a starved node switches leaves an unstarved reader in shoot-through
       for a long time.
     - costs energy per key
     - Every unstarved gate that reads a starved node is gated by enable, or the node is clamped.
     - off bench, enable dropped from operation at four phases of clk and the current read
       2 us later
   * - 9
     - The whole-circuit run takes 25 to 60 min on one thread.
     - blocks every top row by time-out
     - 3.6 us simulated, minutes = 60, ctrl_rms_ps printed beside the gain.
     - the top bench prints its CPU time as cpu_min. In the CI run of commit a96102a it was
       17.8 min at tt, 16.5 min at slow_cold, 19.0 min at fast_hot and 17.7 to 18.4 min for the
       mismatch samples, one thread each, so no cut was needed
   * - 10
     - CI as a whole misses its 30 min aim.
     - costs margin
     - The whole-circuit runs start together, one thread each. The chain fault is aimed at the
       chain's own row.
     - CI log time: 28 min for the CI run of commit a96102a, with the eight whole-circuit runs
       started together on 8 cores
   * - 11
     - The model's code cannot see the even and odd skew of a mismatched die.
     - costs margin
     - A window of about 3 codes with its centre taken. The skew is printed as parity_skew_ps.
     - rows jitter_gain_mismatch and dbug_window_mismatch
   * - 12
     - A code set at 1.8 V and 27 C loses the window when the supply or temperature moves,
       because the counter period follows the ring's swing. Every corner has its own code, so
       no row shows it.
     - blocks operation in the field
     - Not fixed yet. The counter period must be compensated over supply and temperature, and
       a project row must keep each process's typical code at the extremes.
     - not covered yet (pending)
   * - 13
     - Codes that set ctrl while the current edge is still in the chain read 2'b10 on every
       cycle but give a gain of 1. The centre of all passing codes falls between the two groups.
     - blocks the gain of a shipped die
     - The tester procedure takes the highest group of consecutive passing codes and its
       centre.
     - tests/test_tester.py, with both groups in one case
   * - 14
     - dbug[1] is the logic's own ctrl captured at the received out, while the chain switches
       about 0.5 ns after the logic's ctrl rises. A ctrl that rises just before out reads
       2'b10 although the edge left the chain in fast mode, so the cycle has a gain of 1. Seen
       in the top bench at tt, mismatch sample 2: every cycle read 2'b10 and the gain was 1.03.
     - blocks jitter_gain_mismatch, and hides a dead die at test
     - Not fixed yet. dbug must capture the chain's own mode (the switch gate, received by a kit
       cell) rather than the logic's ctrl, and the model must do the same.
     - rows jitter_gain_mismatch and dbug_window_mismatch (pending)
   * - 15
     - The tester procedure runs the model on block runs that draw their own mismatch, not the
       die's. In mismatch sample 2 at tt the block runs gave a counter period of 1.873 ns
       (1.955 ns without mismatch) and the code 29, and in the whole circuit ctrl then rose
       about 7 ns after the clk edge instead of the 5.3 ns of the nominal run, at the late end
       of the window. A window of 3 codes cannot absorb that.
     - blocks jitter_gain_mismatch
     - Not fixed yet. The counter period must depend less on the block's own mismatch and bias,
       or the window must be wider.
     - rows jitter_gain_mismatch and dbug_window_mismatch (pending)
