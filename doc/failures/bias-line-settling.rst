Local bias lines settled too slowly
===================================

With the first cut of the revision 2 bias cell, which feeds each line 2.5 uA through a single mirror, a scratch copy of the bias bench at slow_cold took 460 ns after enable and 544 ns after the supply ramp to bring every line within 0.1% of its final value.
Each line had to slew its 0.5 pF capacitor and the gate area of its block's sources from the rail with 2.5 uA, and the p lines swing 1.19 V at that corner.
Each line is now joined during a start-up boost to one of two replicas, sixteen line mirrors into sixteen block diodes each, which sit at the lines' final voltage and carry sixteen times their current.
A timer charged from the p replica lets the lines go once the replica is up, and settle_ns at slow_cold is 176 ns.
