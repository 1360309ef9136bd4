Device bypass breaks the whole-circuit run
==========================================

With `.options bypass=1` a 1.6 us tt run of the whole-circuit deck (KLU, 10 ps maximum step) raised bit_valid 250 ns later than without it and lost mode edges of the chain.
Bypass skips the evaluation of a device whose terminal voltages moved less than the tolerances, and the slow starved nodes of the chain and the counter rings move by less than that from one 10 ps point to the next while they still carry an edge.
The deck keeps full device evaluation; KLU alone cut the run's CPU time by 20% with edges equal to 0.03 ps.
