Off bench wrong at a 2 ns maximum step
======================================

The off bench with KLU and a 2 ns maximum step read 7.65 nA held low and 9.97 nA at worst after enable fell, against 4.71 nA and 6.67 nA at 200 ps, at tt.
With clk running at 20 MHz the supply current is a train of short spikes at each clk edge, and points 2 ns apart integrate those spikes poorly in the averages.
The bench keeps the 200 ps step and takes its cut from KLU and a shorter schedule of enable (same four drop phases, each read 2 us after its drop).
