Fast ring period differs between the top bench and signoff decks
================================================================

The same fast ring deck read a period of 3104.3 ps at slow_cold when run with the .spiceinit that enkjit/spice.py writes for the top bench, and 3071.4 ps with the one that signoff writes.
Of signoff's settings only ngbehavior=hsa made the difference; junction and MIM capacitances read the same in both modes, and the reference current differs by 0.07%.
The top bench's block run read 1132.1 ps and 1137.5 ps at fast_hot in the two modes, and 1823.8 ps at tt in both.
The 1.1% at slow_cold moves ring_fraction from 0.11 to 0.28, and the 0.5% at fast_hot from 0.17 to 0.96, so a fraction quoted from a signoff deck and one from the top bench are not the same figure.
