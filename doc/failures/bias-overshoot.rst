Bias overshoot hidden by a first-crossing measure
=================================================

The bias bench first timed the start-up to the first 95% crossing of the reference and read 57 ns at tt, while the current peaked at 14 uA (2.8 times final) and stayed outside 5% of its final value until 278 ns.
The bench now takes the start-up time as the moment after which the reference stays within 5% of its final value.
The loop gain of the core was lowered by raising k from 4 to 8, and the kick device was shortened from 1 um to 0.5 um, which brought the settled time to 235 ns at tt, 257 ns at slow_cold and 220 ns at fast_hot.
The reference still peaks at about 3.6 times its final value for some 50 ns after the kick.
