Counter ring block run too short at slow_cold
=============================================

The first full run of the top bench gave no figures at slow_cold, because the counter ring block run found no 17th tick.
Its run pulses were 45 ns long, and with the bias at 3.9 uA the ring period is about 3.2 ns there, so 16 periods did not fit.
The run pulses are now 80 ns long, which holds 17 ticks at every corner, and the bench measured all three corners in the next CI run.
