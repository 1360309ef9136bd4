Counter ring start delay differed between runs
==============================================

In the first tt run of the cntring bench the first tick followed run by a delay that differed by 7.7 ps between the two runs.
The run nfet of the entry stage sat below the ring switch, so the node between them was left floating at rest and charged to a different level after 55 ns than at the operating point.
The run device was moved next to the output so that the internal node is held by the starved source while run is low, and start_spread_ps fell to 0.1 ps.
