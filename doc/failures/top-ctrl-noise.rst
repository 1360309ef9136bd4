Timing noise on ctrl in the whole-circuit run
=============================================

The top bench measures ctrl_rms_ps, the rms deviation of the ctrl rise from the clk edge that started it, for each parity.
In the CI run of the whole circuit it read 8.6 ps at tt, 7.2 ps at slow_cold and 34 ps at fast_hot, against a budget of 4 ps.
The adc bridges post each edge at the first time point after the crossing, and with a 10 ps step the two bridged edges on the path (clk and the last tick) explain about 4 ps.
The rest is not traced yet.
A timing deviation of ctrl enters the gain as the term a of the gain equation. At fast_hot, a = (34/20)^2 with the chain's x of 4.6 gives 10.3, close to the 10.4 measured, while the silent model gives 6.0. At slow_cold the 7.2 ps gives only 7.3, against 10.2 measured and 7.1 from the model, so that excess is not explained yet. The tt gain moved from 6.82 to 5.19 when the run changed from trapezoidal to Gear integration.

As a first attempt a low-pass filter (20 kohm of high-resistance poly and a 0.85 pF MOS capacitor on each bias input) was put in front of the counter rings, the chain and the fast ring, to keep the kicks of one block off the sources of another.
A scratch run of the whole circuit at fast_hot still gave 31 ps, so the shared bias lines are not the main path, and the filter was taken out again.
The row ctrl_rms stays on the pending list.

The cause was then found in the counter timing's memory of earlier periods, which the bias lines
shared by every block carried (design review, case 12), and not in noise. A scratch whole-circuit
run at tt with the first-round blocks, each given its own diode pair and a 0.5 pF kit capacitor on
each line and fed by its own line currents, read ctrl_rms_ps 3.0 and a history slope of 0.006
(standard error 0.002) on the history-probe cycles, with the period-tracking logic. The revised
macro (bias cell with line currents, drawn chain, counter ring candidate Z2) read 2.7 ps at tt and
at fast_hot in the integration runs of the top bench.
