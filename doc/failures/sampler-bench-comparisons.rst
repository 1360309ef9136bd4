Sampler bench comparisons
=========================

The first decision sweep in the sampler bench at tt classified no step, and ngspice reported missing files named after the thresholds. In the control language ``>`` and ``<`` redirect output, so ``let is_high = (raw_v > $high)`` wrote to a file instead of comparing. The comparisons now use ``gt`` and ``lt``. In a later run the latch outputs read as precharged at the check time, because the clk pulse under test was only 1.5 ns wide and the check was 3 ns after the edge. The pulse is now 4 ns wide, with 1 ns of precharge before the edge under test.
