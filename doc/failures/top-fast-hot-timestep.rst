Whole-circuit run stopped at fast_hot
=====================================

The first run of the top bench at fast_hot stopped at 2.87 us with "timestep too small" on the clock source's branch, so no figure came from that corner.
A copy of the deck with Gear integration ran past that point, and one with a minimum breakpoint spacing of 10 fs stopped at the same time.
The whole-circuit deck now uses Gear integration at every corner.
