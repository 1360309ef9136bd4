Counter ring period set by the switch devices
=============================================

The first counter ring was five starved inverters with a run-gated entry stage.
Its slow inputs kept both switches of a stage on for most of each transition, so the period followed the switch thresholds more than the starved current (0.87 ns with 0.15 um switches, 3.7 ns with 0.5 um ones).
Scratch mismatch runs in the cntring run folder gave sigma(Tc)/Tc of 0.98% from ring to ring, mostly from the pfet switches.
The ring was rebuilt from four starved ramps, each read by an inverter, so that every switch sees a sharp edge and the trip point of a reader sets each delay, and the same scratch runs now give 0.32%.
