Off bench starved past its time-out in CI
=========================================

In the CI run of commit b7a1bd3 the off bench's ngspice run passed its 30 min time-out, on a run that takes about 16 min of CPU, and the enkjit configuration failed.
The drift bench ran its five conditions side by side at three corners, and the chain's and sampler's configurations started once four whole-circuit runs remained, so about thirty simulations shared the eight cores while the off bench ran.
The drift bench's block runs now run in turn on the one core that signoff gives the bench, and the other configurations start once the whole-circuit configuration has ended.
