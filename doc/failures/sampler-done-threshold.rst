Sampler keeper held off by a stalled side
=========================================

The first cut of the done gate, a minimum nand2, widened the sampler bench's dead zone at slow_cold from 5 to 15 ps, and at an input crossing 140 ps after out's half-supply point outp stalled at 0.72 V with outm at 1.4 V from 0.4 ns to past 3 ns after it.
The input device under the falling side had turned off as the inputs crossed, and done, whose threshold was 0.76 V there, did not rise, so the keeper that should finish such a decision never started.
The nand's pull-up pair is now low-threshold, 1/0.35 um, which moves the threshold to 0.93 V at slow_cold, and the dead zone is back at the bench's 5 ps step at every corner.
