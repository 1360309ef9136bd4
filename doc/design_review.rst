Design review
=============

The plan of enkjit was reviewed before design work by reviewers who had only the requirements
and the plan. They worked concrete cases through it by hand, from the kit's Liberty and models
and from the simulator's sources, and reported only faults that they could show. Rows 1 to 19
carry the review's findings of those numbers. Rows P1 to P7 were found in the project's own runs.
Rows 20 to 30 carry the findings on revision 3 of the plan. Each row keeps the failing case, its
severity, the fix, and the test or run that covers it. Where nothing covers a case yet, the row
says so, and the case stands on the pending list.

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
     - top bench at tt (dbug_misses, and the unknown flag ends the run with an error); the reset
       test in Icarus, row logic_reset (unknown outputs at every sample after reset)
   * - 2
     - A model that takes a from the latency ratio gives 7.65 at x = 4.5, while the silent
       transistors give 5.70.
     - blocks model_match or model_equation
     - The top bench compares the silent model (a = 0) with the silent transistors. The model
       bench gives the rings white jitter of sigma_in^2/mu_in per unit time and checks the
       equation at the measured a and at a = 0.
     - model_match in the top bench (pending); model_equation in the model bench at every corner,
       which prints a beside the latency ratio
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
     - With period tracking (cases 13 and 16) the width is 16 ticks, counted on the other
       path's ring. d_cosim's delay, every bridge delay and every dac ramp are set. The model
       takes the clk, ctrl, mode, enter, run, tick and out delays from block runs at the same
       corner.
     - rows window_codes and window_codes_mismatch; the top bench prints code_margin_ns
   * - 5
     - With a clk period that holds a whole number of fast-ring periods every sample lands on
       the same ring phase, so minority_bits shows the beat and not the jitter.
     - blocks function_typical near an integer ratio
     - The fast ring aims at a fractional ratio near 0.5. The datasheet says that the row shows
       function, not entropy.
     - top bench prints ring_fraction at each corner; the model's streams set the Markov estimate
       beside that of the same sampling with no jitter (make streams, datasheet, Entropy)
   * - 6
     - The count-and-compare path at the tick rate is 2.4 to 2.9 ns at the slow libraries,
       against a tick period of 1.5 to 2.7 ns.
     - blocks setup_slack and dbug_window
     - A two-bit Johnson divider is the only logic at the tick rate; each of the four phases of
       the divided tick keeps its own count, compare and toggles.
     - the flow bench, rows setup_slack and hold_slack with the ticks at 1.23 ns, the shortest
       found at the crossings; the prescaler did not close at the slow library, and the tick-rate
       logic is now a two-bit divider only (doc/failures/flow-tick-select-slow-corner.rst)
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
     - The top bench has its own time-out (signoff/enkjit.toml); its cost is row 25's.
     - the top bench prints cpu_min; the aim stands on the pending list (top_cpu_time)
   * - 10
     - CI as a whole misses its 30 min aim.
     - costs margin, hard limit at risk
     - The whole-circuit runs start together, one thread each. The chain's fault is caught by
       the chain's own row in its own configuration.
     - CI log time, recorded in the README with the run
   * - 11
     - The model's code cannot see the even and odd skew of a mismatched die.
     - costs margin
     - A window of about 3 codes with its centre taken. The skew is printed as parity_skew_ps.
     - rows jitter_gain_mismatch and dbug_window_mismatch
   * - 12
     - The counter timing has memory of earlier periods. At tt ctrl - clk(n-1) correlated with
       P(n-1) at -0.87 and -0.63 by parity, and at fast_hot one parity reached +0.86 with 45 ps
       rms, which gave false gains of 10.2 and 10.4. A ring block run traced it to the shared
       bias lines, which each ring kicked through its own sources and which recovered over more
       than 30 ns.
     - blocks model_match, and makes the gain at the corners a false figure
     - Every starved block has its own diodes and a kit capacitor on each gate line, fed by its
       own currents from the bias cell. The count is started afresh by each edge.
     - top bench history-probe cycles, rows ctrl_history and ctrl_history_mismatch at every corner
       and sample; the ring's own memory deck was not delivered into the project
   * - 13
     - The counter period neither tracked the chain nor held over supply. L_f moved 1.2 times
       over the corners while Tc moved 2.3 times, and Tc moved from 2.32 to 1.64 ns over
       1.62 V to 1.98 V, so a code set at 1.8 V and 27 C failed at both supply ends.
     - blocks dbug_window at slow_cold, the mismatch rows and operation in the field
     - Period tracking: ctrl is counted from N, the whole ticks in one measured clk period, and
       the ring's stages are starved from the same kind of sources as the chain.
     - rows window_codes and window_codes_mismatch, and code_drift (drift bench on the model at
       1.62 V, 1.98 V, -20 C and 85 C for each process); the top bench prints lf_over_tc; one
       whole-circuit run at 1.98 V with the code found at 1.8 V read no dbug miss (design run,
       not CI, doc/design_runs.rst)
   * - 14
     - dbug read 2'b10 on cycles that were not amplified. In mismatch sample 2 ctrl reached the
       chain 7.02 ns after the edge, which left at 7.43 ns, and every cycle read 2'b10 with a
       gain of 1.05.
     - blocks jitter_gain_mismatch and hides a dead die at test
     - dbug captures the chain's own switch-gate node (mode), read by kit buf_1 receivers, as the
       edge enters the first stage (enter) and as it leaves the last (out). The model does the
       same.
     - rows dbug_window_mismatch and jitter_gain_mismatch
   * - 15
     - The previous ctrl fell as the next edge entered. At slow_cold 14 codes of 3.16 ns put the
       fall 0.3 ns before the next clk edge on one parity, whose latency slope turned positive.
     - blocks dbug_window and the gain at slow_cold
     - W is chosen so that the fall comes 2 ns or more after the edge leaves and 5 ns or more
       before the next enters, measured at the chain's mode node.
     - rows fall_after_exit and fall_before_entry, with their mismatch rows
   * - 16
     - A fixed W with a long ring rest leaves no window of 3 codes.
     - blocks dbug_window at every corner and code_drift
     - run drops as ctrl rises, and each ctrl falls on the other path's ring, which the next clk
       edge started, at tick cend or tick N' - 3, whichever comes first (row 21). Each ring rests
       about 45 ns.
     - rows window_codes and the fall margins at every corner and sample; the window and the top
       bench at the crossings (make crossings, datasheet)
   * - 17
     - A whole-tick count per ring parts the two paths by up to a code.
     - costs margin, blocks the mismatch rows on some dies
     - One N for both paths, from the sum of both rings' counts over four clk periods, was built
       first. The samples showed rings several percent apart, so each path now counts on its own
       ring's count of the same measurement, which parts the paths by less than one tick.
     - parity_skew_ps printed on the mismatch samples; rows window_codes_mismatch and code_drift.
       With one N, the CI run of db63a9d read skews of up to 5.3 ns and three samples missed the
       gain. With per-path counts, the CI run of 2a7d741 read on the five samples skews of -0.90 to 0.70 ns and gains of 3.32 to 10.55, with no dbug miss
       (doc/failures/top-ring-mismatch-skew.rst)
   * - 18
     - The warm-up counted the rings before the local bias lines had settled, so ctrl would land
       early for the whole session.
     - blocks wake-up at slow_cold, or every cycle of a session
     - The bias bench prints settle_ns, when every local line is within 0.1% of its final value.
       The logic waits SETTLE clk periods, which covers the slowest corner's settle time with
       30% margin, before it measures, and it measures until two sums agree within one tick.
     - bias bench (settle_ns, row bias_settle) and row wakeup at every corner
   * - 19
     - The history slope is too noisy to bound at 0.05 from the 50 gain cycles (standard error
       about 0.04).
     - leaves memory unguarded
     - The gain run ends with 20 history-probe periods of 50 ns +- 0.5 ns, signs from a fixed
       seed. The slopes on P(n-1) and P(n-2) are fitted per parity on those cycles.
     - top bench prints ctrl_history and its standard error (ctrl_history_se)
   * - P1
     - Codes that set ctrl while the current edge is still in the chain read 2'b10 on every
       cycle but give a gain of 1. The centre of all passing codes falls between two groups.
     - blocks the gain of a shipped die
     - The tester procedure takes the highest group of consecutive passing codes and its
       centre. With period tracking the lower group would need a negative code.
     - tests/test_tester.py, with both groups in one case
   * - P2
     - The chain's latency against the switch time falls along a staircase: on the extracted
       chain at tt the local slope ran from 1.45 to 5.68 with a period of two stage delays, so
       the gain depends on where in a stage the code puts ctrl.
     - costs gain margin at some codes, and model_match
     - See doc/failures/lcchain-slope-ripple.rst.
     - the lcchain bench takes x as a least-squares slope over ten switch times
   * - P3
     - The counter rings' stage nodes floated with enable low: 14848 nA of power-down current in
       the CI run of b05fdb5.
     - blocks powerdown_current
     - A minimum clamp on each stage holds the stopped ring's own state while go is low; the
       sources were widened by 4.5% to keep Tc.
     - off bench, row powerdown_current (doc/failures/cntring-powerdown-float.rst)
   * - P4
     - The n source gate of each counter ring was sampled through one minimum nfet, which at
       slow_cold left it 17 mV low, so the counts crept and warm-up ended late.
     - blocks wake-up at slow_cold
     - A transmission gate of 1.5 um devices.
     - wake bench (benches/design.toml cntring_wake) and row wakeup at every corner
       (doc/failures/cntring-wake-switch.rst)
   * - P5
     - The counter's tick-rate phase select and toggles missed setup by 3.52 ns at ss_n40C_1v60
       with the ticks at 1.23 ns, and at that library a flop through any two-input gate misses.
     - blocks setup_slack
     - A two-bit divider is the only tick-rate logic; each quarter-rate phase keeps its own count,
       compare and toggles, xored into ctrl.
     - the flow bench, rows setup_slack and hold_slack; the logic bench; the model's reports equal
       before and after (doc/failures/flow-tick-select-slow-corner.rst)
   * - P6
     - In the routed logic ctrl follows its tick by 2.36 to 2.56 ns at tt and 5.05 to 5.79 ns at
       ss_n40C_1v60, by the code's phase of the divided tick, where the whole-circuit run gives
       d_cosim's fixed 0.3 ns.
     - costs window and code-drift margin on silicon
     - The ctrl output stage in kit cells, clocked by the analog ticks; not built yet.
     - not covered yet (pending ctrl_stage)
   * - P7
     - A keeper footed on clk alone decides ahead of the input pair, so 2 to 4% of mismatched
       samplers read one bit always.
     - blocks the function rows on such dies
     - Its foot also waits for done, the nand of the outputs.
     - the sampler_decisions rows; fault sampler_keeper_clock_foot
   * - 20
     - The gain follows where ctrl lands on the chain's latency staircase, not x.
     - blocks jitter_gain on some dies, and model_match
     - The linear chain of revision 3; not built yet. x has one definition, the least-squares
       slope of the chain configuration's sweep of switch times, which the model takes.
     - rows jitter_gain and jitter_gain_mismatch over the corners and samples, and model_match
       (pending); rows chain_linearity and chain_linearity_mismatch of the chain's configuration
       (pending)
   * - 21
     - A fixed fall width fails at a crossing, and can leave ctrl high.
     - blocks dbug_window and function at ff, 1.98 V, 85 C, high R and C
     - ctrl_p falls on the other path's ring at the earlier of tick cend and tick N_p' - 3
       (FALL_LEAD in rtl/enkjit_timing.sv). The fall target is at most N_p' - 3, below the
       N_p' + cstart at which that ring stops, so ctrl always falls.
     - rows fall_after_exit, fall_before_entry and window_codes at every corner and sample; the
       window on the model at the crossings and the top bench at ff, 1.98 V, 85 C, high R and C
       (make crossings, datasheet); the logic bench's cases with cend beyond N_p' - 3 on rings of
       equal and of different periods, row logic_bench
   * - 22
     - A fixed 300 ps stands in for the logic on the ctrl path.
     - breaks the rule against ideal delays between blocks
     - The ctrl output stage in kit cells; not built yet.
     - not covered yet (pending ctrl_stage)
   * - 23
     - dbug[1] reads 1 on a cycle whose switch came after the edge left.
     - hides an unamplified cycle at the window's upper edge
     - Capture against the last starved stage; not built yet.
     - not covered yet (pending dbug_capture)
   * - 24
     - ctrl follows the supply after the measurement, and the measurement had no bound.
     - costs margin; an unbounded wake-up
     - At most three rounds (ROUNDS in rtl/enkjit_timing.sv); the last round's counts stand when
       the rounds still disagree. The counter ring's period grows faster than its swing with the
       supply, and the cause is in the ring's stage, not the bias cell
       (doc/failures/cntring-supply-sensitivity.rst); not fixed yet.
     - row wakeup at every corner and sample; the logic bench's cases of rounds that never agree,
       agree late and differ by one and two ticks (row logic_bench); the drift bench's
       ctrl_shift_ps_per_mv and supply_step_mv (datasheet, Code drift; pending drift_supply_step)
   * - 25
     - A whole-circuit corner run cost 60 to 87 min of CPU.
     - CI near its 120 min hard limit
     - Profile first, KLU, the step set by the gain's convergence, a warm-up of 5 periods, block
       runs that start 200 ns earlier, and a shorter off bench (doc/design_runs.rst).
     - the profile and the cost of CI's benches (doc/design_runs.rst, Run cost); pending
       top_cpu_time
   * - 26
     - Four measurement rounds do not fit the wake-up limit.
     - blocks wakeup on a die that needs the rounds the bound allows
     - At most three rounds; the whole-circuit clock gives 25 plain periods, which hold the first
       bit_valid at the bound (clk edge 24).
     - row wakeup at every corner and sample; the logic bench's case of rounds that never agree,
       where the third round's counts stand (row logic_bench)
   * - 27
     - A slow ramp on the switch gates does not spread the switching.
     - would leave the linearity row unmet
     - With the linear chain; not built yet.
     - rows chain_linearity and chain_linearity_mismatch (pending)
   * - 28
     - No single F keeps both fall margins on the slow side of the range.
     - blocks fall_before_entry and the window at the crossing
     - F = 3, checked at the worst fraction of the count for every Tc where N_p' - F governs
       (python3 -m enkjit.window --lead, datasheet). x L_f within 40 ns at the crossings
       comes with the linear chain.
     - rows fall_before_entry and window_codes; the crossing's top bench run (datasheet);
       pending slow_flight_budget
   * - 29
     - The time step cannot rise far while the bridges quantise ctrl.
     - blocks the CPU target
     - The ctrl output stage in kit cells; not built yet.
     - row ctrl_rms and the convergence runs at the chosen step (doc/design_runs.rst); pending
       ctrl_stage
   * - 30
     - The only code of a one-code window switches the chain where it does not amplify.
     - blocks jitter_gain at a condition inside the specification's ranges
     - The fall rule of row 21 widens the window; the tester sets the centre of the highest group.
     - rows switch_fraction and switch_fraction_mismatch (the code's switch between 0.15 and 0.85
       of the fast flight, model); the top bench at ff, 1.98 V, 85 C, high R and C
       (make crossings, datasheet)
