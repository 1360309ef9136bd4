Bias start-up latch disarmed by a supply ramp
=============================================

The first tt run of the bias bench gave start_ramp_ns = 1345, and the ramped instance held 2.67 uA instead of 5.05 uA at the end of the run.
During the ramp the hold node of the start-up latch followed the supply to about half its value through the junction and overlap capacitance of xmrelease, while kick stayed near ground on the gate of the kick device, so the latch came up released and the loop started from leakage alone.
A pfet capacitor from kick to the supply (xmarm) and an nfet capacitor on hold (xmholdc) now arm the latch on any ramp.
The pbias-gated trickle device (xmtrickle) was added at the same time, so the zero-current state is unstable even with the latch released; alone it starts the core in 1.55 us at tt.
