LC chain slower once extracted
==============================

The first drawn chain kept the schematic's stage sizes (input pairs of 3 and 1.5 um, fast sources of 3 and 1.5 um).
With the bias cell on the lines, the lcchain bench gave a fast latency of 8.34 ns at tt and 11.22 ns at slow_cold on the extracted netlist, against 7.22 and 8.64 ns on the schematic with its wire estimates, so the latency left its 11 ns range at slow_cold.
Each stage output carries about 4 fF of wiring (the s track and the drain strip between the rows), twice the 2 fF estimate, and the source nodes between the switches and the input pair carry 1 to 2.4 fF that the schematic did not estimate at all.
The input pairs were cut to 2.4 and 1.2 um, which removes about as much gate load as the wiring adds, and the fast sources to 2.7 and 1.35 um to bring x back into its range.
The chain block run of the top bench, on the extracted chain with the bias cell, now gives fast latencies of 7.32, 9.82 and 7.52 ns and x of 4.98, 4.55 and 4.64 at tt, slow_cold and fast_hot.
The schematic, which has no wire estimates since the chain was drawn, is much faster (3.9 ns of core flight at tt against 6.8 ns extracted), so every run that stands for the chain must use the extracted netlist.
