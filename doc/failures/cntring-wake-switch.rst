Late period agreement at slow_cold: the n source gate's switch
==============================================================

The CI run of commit b05fdb5 read wakeup at 1.63 us at slow_cold, against 1.5 us; tt and fast_hot read about 1.13 us.
The timing logic leaves warm-up once two sums of the rings' counts in a row agree within one tick, and at slow_cold that took two measurement rounds more than at tt.

The wake deck (benches/blocks/cntring_wake.sp, design configuration benches/design.toml, with the CI run's slow_cold models) runs the bias cell and both rings from enable in the logic's measurement pattern.
With the candidate Z2 ring the counts rose by 1 to 2 ticks a round (84, 86, 88, 89, 90, 91, 92 per ring), and the sampled n source gate sat 17 mV below its line at the first window's end and still 8 mV below at the seventh.
The n line sits near 0.77 V at slow_cold, so the single minimum nfet that samples it has 0.85 V of gate drive on a device whose threshold is near 0.7 V there; into the 0.29 pF capacitor its time constant is some hundreds of ns.
The p line, near 0.43 V, has a transmission gate and was within 4 mV.

Fix: the n line's switch is a transmission gate of 1.5 um devices (nfet on hold, pfet on late).
The wake bench (`signoff sim benches/design.toml cntring_wake`) now reads 97 then 98 ticks a ring at slow_cold, with the n gate within 1.1 mV of its line, and the sums agree in window 2 (window 1 at tt and fast_hot), one round after tt.
The counts also rose by about 7% at slow_cold, because the ring was running on a low n gate: L_f/Tc moved from 3.65 to 3.92 there.

With the widened sources the CI run of commit db63a9d in a clean clone read a wake-up of 1.13 us at all three corners and every sample.
