Sampler decided by its keeper
=============================

In the decisions bench at commit e76e09f, samplers 5 and 15 of mismatch sample 1 read raw high on every edge whose input was low, at tt and at slow_cold, and `make sampler-mismatch` found 11, 6 and 11 such samplers of 300 at tt, slow_cold and fast_hot.
The keeper pair's foot was switched by clk alone, so as clk rose the pair pulled both latch outputs at once, while the input pair had first to discharge its drain node from vdd, and a sampler whose keeper mismatch outweighed that head start decided by it whatever its input.
The foot now also waits for done, the nand of the two outputs, so the pair only adds to a decision that the input pair has begun, and the same runs read no wrong decision in 300 samplers at each corner.

The speed of out's edge changes which samplers fail more than how many: on samples 1 to 5 at tt the present cell failed in 5 samplers of 100 with a 100 ps ramp, 4 with 300 ps and 6 with 1 ns, and in the same two samplers of sample 1 with Gear integration and with a 10 ps maximum step. The earlier sampler bench ran no mismatch sample, so it could not see the fault.
