Fast ring bench measures
========================

The first cut of the fast ring testbench printed no figures in its tt run (build/signoff/design.sim.fastring/spec/fastring/tt). Every ``meas ... when v(inp)=half`` failed because ``meas`` does not evaluate a vector name as its threshold, and each later measure that took its ``td`` from an earlier one failed with it. The threshold is now set as a string variable and written as ``$half``. The skew measures also chained ``td`` from one crossing to the next, so a late inp crossing could be paired with the inn crossing of the following period (2148 ps of apparent skew in a scratch run). Each inp crossing is now paired with the first inn crossing after a point a quarter period earlier.
