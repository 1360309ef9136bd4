Fast ring period locked to the time step
========================================

The top bench's fast ring block run read ring_period_s of exactly 1.14000 ns at fast_hot and 3.10000 ns at slow_cold, and 3.10000 ns again in each of six later windows of 20 periods.
With a maximum step of 20 ps the trapezoidal integration settled the ring period onto the step grid; with 5 ps, 2 ps and 1 ps the period read 1.1321, 1.1331 and 1.1326 ns.
At fast_hot this moved ring_fraction from 0.15 to 0.86.
The block run now takes steps of at most 5 ps, which reads within 0.05% of a 1 ps run and takes 163 s at fast_hot against 48 s before.
