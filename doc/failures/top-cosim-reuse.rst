Co-simulated logic lost after a reset
=====================================

The first off bench ran its five power-down cases as five transients with alterparam and reset.
The Icarus side of d_cosim cannot be run a second time ("This VVP simulation has already run and can not be reused"), so from the second case on the logic was silent, the rings never started and the drop from operation was not what was read.
The bench is now one transient with the enable held low for 2 us and then raised and dropped four times, each drop at another phase of clk, and each read ends 2 us after its drop.
