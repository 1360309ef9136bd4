Parity skew under mismatch: one period count for two rings
==========================================================

The CI run of commit b05fdb5 failed dbug_window_mismatch (25 of 50 cycles) and fall_after_exit_mismatch (-23.5 ns) at tt sample 5; the other four samples passed both.
A top bench run of sample 5 in a scratch folder, on the counter ring with rest clamps (before its sources were widened), read dbug 0 but a gain of 2.36 and a parity skew of -4367 ps: the mode rise of one parity's cycles came on average 4.4 ns after that of the other.

The timing logic takes one N, the sum of both rings' counts over 8, and each path counts N + cstart ticks of its own ring.
Under mismatch the two rings run at different periods, and the path on the slower ring puts ctrl (N + cstart) times the period difference later than the path on the faster ring.
A skew of 4.4 ns over 31 ticks is consistent with the two rings of sample 5 differing by about 8% in period; the rings' own periods in that sample were not measured, so this figure is inferred, not read.
The CI run of commit db63a9d (ring with rest clamps and widened sources) read parity skews of -0.9, 5.3, 2.1, 5.1 and -4.7 ns on samples 1 to 5, against 1.9 ns or less at the three corners.
Samples 2, 3 and 4 read gains of 2.29, 2.58 and 2.41, and sample 4 missed dbug on 25 cycles with a fall 20.1 ns before the edge left the chain.

With the chain's latency falling along a staircase of stage delays (doc/failures/lcchain-slope-ripple.rst), the two parities then see different local slopes, and a code that suits one can leave the other outside the window.

Fix
---

Each path now counts on its own ring's measured period (rtl/enkjit_timing.sv): the measurement still
repeats until two sums of both counts in a row agree within one tick, and each reading sets
target_start_e = count_e / 4 + cstart and target_start_o = count_o / 4 + cstart (PERIODS = 4), so a
ring's period error cancels in its own path.
This replaces the plan's one N for both paths (architecture, revision 2, period measurement).
That N was chosen so that no whole-tick step could part the paths (design review, finding 17), on
the assumption of rings about 0.4% apart; the samples show rings several percent apart, and then the
shared N parts the paths by (N + cstart) times the period difference, up to 5.3 ns, where per-path
counts part them by less than one tick.
The fall, on the other path's ring at tick cend, still carries that ring's error over cend ticks.
The logic grows from 85 to 93 flip-flops (yosys synth of the timing RTL), over the plan's "about 80".

Run after the fix: `signoff sim signoff/enkjit.toml top --corner tt --samples 5` on the sources of
commit 2a7d741 before it was made (the same fixed seeds as CI); the CI run of 2a7d741 in a clean
clone read the same figures, and the corners slow_cold and fast_hot as before the fix.

====== ===== ===== ============ ============== ============== =============
sample gain  dbug  parity skew  fall after     fall before    before the fix
                                exit           entry          (gain, skew)
====== ===== ===== ============ ============== ============== =============
tt     4.98  0     -0.001 ns    12.7 ns        20.1 ns        4.98, n/r     
1      4.86  0     -0.90 ns     13.7 ns        20.7 ns        4.86, -0.90 ns
2      9.31  0     0.42 ns      13.6 ns        14.0 ns        2.29, 5.32 ns
3      5.16  0     0.70 ns      14.0 ns        19.1 ns        2.58, 2.09 ns
4      10.55 0     -0.19 ns     22.2 ns        13.2 ns        2.41, 5.05 ns
5      3.32  0     0.16 ns      13.5 ns        18.9 ns        5.94, -4.69 ns
====== ===== ===== ============ ============== ============== =============

(n/r: the typical skew of the CI run of db63a9d was not recorded; both paths count 31 ticks there, so
the typical run is the same run.)

jitter_gain_mismatch, dbug_window_mismatch and fall_after_exit_mismatch are met on all five samples
in that run.

The spread of the gain over the samples, 3.32 to 10.55, is the chain's staircase, not an artefact.
A fit of each measured cycle's out period deviation on its own and the previous clk period
deviation, per parity, gives out(n) = 3.90 in(n) - 2.95 in(n-1) at tt (residual 9 ps rms), and
the latency of the same cycles regressed on the time from the edge's entry to the mode's rise gives
a local slope of -2.92; so out(n) = (1 + |s|) in(n) - |s| in(n-1), the form behind the gain
equation. Sample 4 gives 6.78 and -7.35 (local slope -7.20 and -6.38 by parity), and in sample 2
the two parities switch 0.42 ns apart and sit on slopes of -1.70 and -8.17, so one parity carries
that sample's gain.
These fits were first read by a scratch script over the runs' waveforms; the top bench now prints
the same fit per parity as fit_now, fit_before and fit_residual_ps (enkjit.measure.period_fit),
and its output on the typical and sample 2 waveforms of the run above matches the scratch figures.
