Model gain from the chain's local slope
=======================================

Because the chain's latency falls along a staircase against the switch time, the model was tried with x taken from two chain block runs 0.2 ns apart around the switch time of the chosen code, in place of the two runs at 0.3 and 0.6 of the fast flight.
In the integration runs of the top bench (scratch configuration with the counter ring candidate Z2, commit c255b10 plus the bias and fast ring of that hour) the transistor gain at tt was 6.04.
The model gave 6.50 with the two-point x of 4.98 (7.6% high) and 4.09 with the local x of 3.29 (32% low).
So the 20 ps jitter does not see the slope over a 0.2 ns span at the estimated switch time, or the estimate of that time from the model is off by a good part of a stage, and the local x is not the figure that the gain follows.
The model keeps the two-point x. The top bench still prints x_local and model_gain_local beside it, so that the ripple's effect on each run can be read.
