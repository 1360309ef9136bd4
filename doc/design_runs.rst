Design runs outside CI: convergence and code drift on the whole circuit
======================================================================

Two kinds of whole-circuit run that CI does not make, each at tt on the extracted LC chain with the
other blocks on their schematics, on one thread, from benches/design.toml. The circuits, the logic
and the benches are those of commit 2a7d741; the runs were made on commits 5e0d2c9 and a590b7c,
which changed only the configurations, the top bench's time-out and documents.

Convergence of the gain (make converge)
---------------------------------------

The gain must not move with the integrator or the time step. The reference is the gear run with
the top bench's own step (a 10 ps maximum step) of the CI run of commit 2a7d741 at tt. The design
bench top_trap runs the same deck with trapezoidal integration, and top_step5 with a 5 ps maximum
step; the block runs, the tester and the code (cstart 2, cend 18) are the same in all three, so only
the whole-circuit run differs. `python3 -m enkjit.converge` compares each with the reference cycle
by cycle on the same 50 measured clk periods.

.. list-table::
   :header-rows: 1

   * - figure
     - gear, 10 ps (CI)
     - trapezoidal, 10 ps
     - gear, 5 ps
   * - gain
     - 4.979
     - 5.094 (+2.3%)
     - 4.993 (+0.3%)
   * - gain of the even and odd cycles
     - 4.79, 5.18
     - 4.77, 5.42
     - 4.72, 5.27
   * - fit of out(n) on in(n) and in(n - 1), even cycles
     - 3.90, -2.95
     - 3.81, -3.01
     - 3.89, -2.86
   * - same, odd cycles
     - 3.91, -2.82
     - 4.22, -2.80
     - 3.99, -2.89
   * - fit residual, even and odd cycles
     - 9.4 ps, 11.1 ps
     - 13.3 ps, 11.1 ps
     - 6.5 ps, 6.9 ps
   * - rms of the out period deviations
     - 107.9 ps
     - 
     - 
   * - rms difference of the out period deviations from the reference, same cycles
     - 
     - 17.7 ps
     - 14.4 ps
   * - correlation with the reference, and slope on it
     - 
     - 0.987, 1.010
     - 0.991, 0.994
   * - mean latency, clk to out
     - 17.214 ns
     - 17.220 ns
     - 17.229 ns
   * - fall after exit, before entry
     - 12.71 ns, 20.07 ns
     - 12.70 ns, 20.07 ns
     - 12.68 ns, 20.07 ns
   * - ctrl_rms_ps
     - 2.87
     - 2.90
     - 1.40
   * - CPU time of the top bench
     - 87.2 min (beside seven other runs)
     - 74.5 min (design run)
     - 103.0 min (beside one to four other runs)

The gain is a converged figure: it moves by +2.3% with trapezoidal integration and by +0.3% with
a 5 ps step, both within the 3% asked of it (top_trap at commit 5e0d2c9, top_step5 at commit
a590b7c). Cycle by cycle, the out period deviations of the same 50 cycles follow the reference's
with correlations of 0.987 and 0.991 and slopes of 1.010 and 0.994, and the mechanism is the same in
all three runs: each out period is about 3.8 to 4.2 times its own clk period less 2.8 to 3.0 times
the one before, as the chain switched at a fixed time after the earlier edge gives. The rms
differences of 17.7 ps and 14.4 ps against deviations of 108 ps are the runs' numerical noise. It
adds in quadrature, so it moves the whole gain little, but the gain of one parity's 25 cycles moves
by up to 4.7% (odd cycles, trapezoidal).

The time step shows in ctrl's timing: ctrl_rms_ps falls from 2.87 ps to 1.40 ps with the 5 ps step,
and the fit residuals from 9 to 11 ps to about 7 ps. So most of the 2.87 ps that CI reads is the
10 ps step's, not the circuit's. The project's row (4 ps or less) is met in both. The CI runs keep
the 10 ps step.

Code drift on the whole circuit (make drift)
--------------------------------------------

The drift bench (signoff/enkjit.toml, on the model with block runs) reads 0 missed cycles at 1.62 V,
1.98 V, -20 C and 85 C with the code found at 1.8 V and 27 C, at every process corner. Of those
conditions, 1.98 V moves the counter ring most: the logic counts 25 ticks in a clk period there
against 31 at 1.8 V (drift bench, CI run of commit 2a7d741). So the whole circuit was run there:
`signoff sim benches/design.toml top_drift --corner tt --at vdd=1.98 --samples 0`, at commit
a590b7c, which runs the block runs and the tester at 1.8 V and 27 C, and the block runs and the
whole circuit at 1.98 V with the code so found (cstart 2, cend 18; three passing codes at 1.8 V).

.. list-table::
   :header-rows: 1

   * - figure
     - 1.98 V, code from 1.8 V
     - limit
   * - dbug misses in the gain run
     - 0
     - 0
   * - gain
     - 7.60
     - at least 3.0
   * - model gain, silent, two-point x; with the chain's slope at the code
     - 6.69 (12.0% low); 7.56
     -
   * - fit of out(n) on in(n) and in(n - 1), even and odd cycles
     - 5.59, -5.10; 5.66, -4.55
     -
   * - fall after exit, before entry
     - 9.75 ns, 14.39 ns
     - 2 ns, 5 ns (project)
   * - ctrl_rms_ps, ctrl_history (standard error)
     - 2.90, 0.0070 (0.0025)
     - 4, 0.05 (project)
   * - parity skew
     - 0.016 ps
     -
   * - minority bits among valid bits
     - 18 of 50
     - at least 10
   * - wake-up
     - 1.125 us
     - 1.5 us
   * - active current, analog blocks
     - 142.2 uA
     -
   * - x, x_local, L_f, Tc, L_f / Tc
     - 5.11, 5.71, 7.88 ns, 1.95 ns, 4.03
     -
   * - ticks in one clk period, even and odd path
     - 25, 25
     -
   * - CPU time of the top bench
     - 65.0 min
     -

Every cycle of the gain run read 2'b10 with the code set at 1.8 V, and the fall margins stay well
inside the plan's. The gain is higher than at 1.8 V because the switch lands on a steeper part of
the chain's latency staircase (local x 5.71 against 3.23 at 1.8 V), which the model with the
chain's slope at the code follows to 0.6%. The other three drift conditions (1.62 V, -20 C, 85 C)
and the other process corners were run on the model only.
