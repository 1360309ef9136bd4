Tick-rate logic at the slow corner
==================================

The flow bench read a worst setup slack of -3.52 ns at the slow corner (ss_n40C_1v60) and +0.02 ns at the fast corner (ff_n40C_1v95), with the ticks at 1.23 ns and a 5% derate, on the path from a prescaler flop through the final phase select (a mux4 and two mux2 on the select that the static target sets) into the toggles rise and fall_other.
At that library a tick-rate register-to-register hop has almost no room: in OpenSTA on ss_n40C_1v60 at 1.23 ns with the 5% derate and ideal clocks, a dfxtp_1 feeding itself through one inv_1 keeps +0.15 ns, but a flop whose next state takes a second signal through one nand2_1, xor2_1 or mux2_1 misses by 0.15 ns, 0.17 ns and 0.90 ns, so neither the select registered a tick early nor any toggle of rise and fall_other can close, and a shift register is the only tick-rate logic that fits.
The tick-rate logic is now a two-bit Johnson divider and its inverted copy, and each of the four phases of the divided tick keeps its own count, compare and toggles at a quarter of the tick rate, which the flow bench reads as +0.036 ns at the slow corner.
