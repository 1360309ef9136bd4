Boost timer defeated on a supply ramp
=====================================

On the supply ramp of the bias bench at fast_hot the boost came back twice after its release, because the timer stopped charging when the replica was cleared and the inverter threshold rose with the supply past the timer voltage.
A latch from donen to the timer fixed that but, at ff with 1.62 V, 85 C and high R and C, it closed while the supply was still at 0.8 V and the core was off, so the lines had no boost and settle_ramp_ns was 296 ns.
The latch now conducts only through a device gated by pbias, so it closes only once the core runs, and settle_ramp_ns at that corner is 66 ns.
