Sampler bench precharge window
==============================

With out's 400 ps ramp the sampler bench read a dead zone of -8.8 ps at slow_cold, a last clean low 414 ps after the input crossing.
The clk pulse kept its fixed 4 ns width, which left 0.2 ns of precharge between the first edge and the edge under test, so the first edge's low decision stood.
The pulse is now 2 ramps and 1 ns shorter than its period, which keeps 1 ns of precharge at any ramp.
