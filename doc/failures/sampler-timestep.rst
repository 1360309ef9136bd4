Sampler current run time step
=============================

The first sampler bench run at tt aborted its current run with "Timestep too small" at 146 ns, on node vsamp#branch, at a falling edge of the 410 MHz tap square. The run used ``tran 5p 210n 0 20p``. In a scratch copy of the deck, the same run with the maximum step at 5 ps (``tran 5p 210n``, the default) or at 10 ps ran through, and the two currents agreed within 0.1%. The bench now uses the default. The cause inside the step control was not isolated.
