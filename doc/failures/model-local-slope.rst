Model gain from the chain's local slope
=======================================

Because the chain's latency falls along a staircase against the switch time, the model was tried with x taken from two chain block runs 0.2 ns apart around the switch time of the chosen code, in place of the two runs at 0.3 and 0.6 of the fast flight.
In the integration runs of the top bench (scratch configuration with the counter ring candidate Z2, commit c255b10 plus the bias and fast ring of that hour) the transistor gain at tt was 6.04.
The model gave 6.50 with the two-point x of 4.98 (7.6% high) and 4.09 with the local x of 3.29 (32% low).
So the 20 ps jitter does not see the slope over a 0.2 ns span at the estimated switch time, or the estimate of that time from the model is off by a good part of a stage, and the local x is not the figure that the gain follows.
The model keeps the two-point x. The top bench still prints x_local and model_gain_local beside it, so that the ripple's effect on each run can be read.

Third run: the local slope at the whole circuit's own switch time
-----------------------------------------------------------------

On the ring with rest clamps and widened sources (design run `signoff sim signoff/enkjit.toml top
--corner tt --samples 5` of the commit that made each path count on its own ring), the whole
circuit's gain at tt is 4.98 with code 2. The model gives 6.50 with the two-point x (30.5% high)
and 4.00 with the local x of 3.23 at its own switch time (19.7% low).

The whole circuit's waveforms put the mode's rise 3.761 ns after the edge enters the chain. The
model puts it 4.025 ns after (its ctrl 3.581 ns after entry, plus the chain block run's 0.444 ns
from the ctrl ramp to the mode's rise), so the model's switch time is 0.26 ns late, about 0.5% of
the 33 ticks from clk(n) to the rise of ctrl. A chain block run centred on the whole circuit's own
switch time (ctrl 3.317 ns after entry, +-0.1 ns, same header and netlists, scratch script) gives a
local x of 4.43 and a model gain of 5.71, 14.7% above the whole circuit. The cycle-by-cycle fit of
the whole circuit's latency on its switch time gives a slope of -2.92 over its 21 ps rms spread of
switch times, so x = 3.92, where the 0.2 ns span of the block runs reads 4.43.

So the model's miss comes mostly from its switch time, 0.26 ns off on a staircase whose local slope
moves by a factor of four in 1.2 ns, and the rest from reading the slope over 0.2 ns where the
jitter sees 0.02 ns. A model cannot take the whole circuit's switch time, so the third run is a
diagnosis and not a model: model_match stays pending with the local-x model's 19.7% as the best
figure of a model that predicts, until the staircase is flattened (doc/failures/lcchain-slope-ripple.rst).
