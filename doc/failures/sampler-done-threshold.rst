Sampler keeper held off by a stalled side
=========================================

The first cut of the done gate, a minimum nand2, widened the sampler bench's dead zone at slow_cold from 5 to 15 ps, and at an input crossing 140 ps after out's half-supply point outp stalled at 0.72 V with outm at 1.4 V from 0.4 ns to past 3 ns after it.
The input device under the falling side had turned off as the inputs crossed, and done, whose threshold was 0.76 V there, did not rise, so the keeper that should finish such a decision never started.
The nand's pull-up pair is now low-threshold, which moves the threshold to 0.88 V at slow_cold, and the dead zone is back at the bench's 5 ps step at every corner.

A low-threshold pair 0.35 um long raised the off bench's current at tt from 8.84 to 15.66 nA, because in power-down both outputs sit high and the pair leaks into the nand's pull-down (6.8 nA at tt and 835 nA at fast_hot in a scratch operating point). At 0.5 um the same operating point reads 0.72 and 133 nA, and the off bench 9.56 nA.
