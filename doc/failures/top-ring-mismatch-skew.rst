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

Planned fix, not built in this commit: keep each ring's own count, so that each path counts its own N_e = count_e / 4 or N_o = count_o / 4 (PERIODS = 4) plus cstart, and a ring's period error cancels in its own path.
The fall, on the other path's ring at tick cend, still carries that ring's error over cend ticks.
