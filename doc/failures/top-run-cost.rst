Whole-circuit run over its CPU budget
=====================================

With KLU, a 10 ps step and 5.05 us simulated, a tt run of the top bench still took 70.5 min of CPU while six other whole-circuit runs shared the eight cores, against the 40 min asked of it (design runs of the step study, doc/design_runs.rst); in the CI run of commit 03eccbe, on a busier machine, the eight runs took 65.1 to 69.0 min each and CI 87.7 min of wall time and 601 min of CPU, and the later CI runs stay over 40, 60 and 340 min (datasheet, Run cost). On the machine of the CI runs of commits bf5fad3 and 32390f0 a point of the tt deck cost 8.9 ms with no other run beside it and 16 ms with five (0.4 us runs of that deck), and every whole-circuit run of those CI runs passed the top bench's 90 min time-out.
Nearly every time point sits at the maximum step, 73% of each point is the evaluation of about 620 kit transistors, and a point that costs about 4.8 ms with one to three runs beside it costs 7.0 to 7.6 ms when eight runs share the processor's cache; the step cannot rise further, because the bridges quantise ctrl (ctrl_rms), and the gain moved by more than 3% with trapezoidal integration at 12 ps and with half the step at 11 ps.
KLU, the shorter run and block runs that start 200 ns earlier are in; device bypass broke the run (top-run-bypass.rst), and steps left to the truncation error average 20 ps (a 1.6 us tt run at a 100 ps maximum step took 80,457 points, 25,034 of them rejected), too coarse for ctrl, so the next cut is ctrl made by kit cells clocked by the analog ticks (design review, finding 29). Steep copies of the receiver outputs take the bridges' quantisation out at any step, but the short steps around every tick edge cost more than half of what a 20 ps step saves (doc/design_runs.rst). A ctrl output stage in kit cells, which takes the bridges' quantisation off ctrl's rise, did not pay either: its transistors made every point about a third dearer, so at 20 ps the run cost only 10% less than the deck, and its toggles moved ctrl by about 9 ps from one use of a ring to the next (doc/design_runs.rst). Running the drift bench's conditions side by side, and the chain's and sampler's configurations beside the last whole-circuit runs, shortened only the part of CI after the whole-circuit runs, and starved the off bench into its time-out (ci-tail-oversubscription.rst).
