Tick-rate phase select at the slow corner
=========================================

The flow bench reads a worst setup slack of -3.52 ns at the slow corner (ss_n40C_1v60) against +0.02 ns at the fast corner (ff_n40C_1v95), with the ticks at 1.23 ns and a 5% derate, on the path from a prescaler flop of path_o through the final phase select (a mux4 and two mux2 on the select that the static target sets) into fall_other and rise.
At the slow library a dfrtp flop alone takes 0.86 ns from clock to output and 0.38 ns of setup, so no logic between two tick-rate flops fits 1.23 ns, and the select and its toggle need about 4.7 ns; the ring itself runs at 1.46 ns at ss, 1.62 V, -20 C (doc/crossings.rst), so the miss is not only a corner combination that cannot occur.
The constraint stands and the row is pending; a select registered one tick ahead still leaves a flop, an xor and a setup of about 1.5 ns at ss, so closing needs either a slower tick at cold and low supply or ticks counted on a slower prescaler phase, and either moves the counter timing of the whole circuit.
