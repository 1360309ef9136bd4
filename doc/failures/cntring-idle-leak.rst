Counter ring idle current after a stop
======================================

The first counter ring drew 47 nA to 50 nA with run low in the tt run of the cntring bench, against 0.26 nA at the operating point.
The node between the two series nfets of the run-gated tick gate floated once run fell, and the gate coupling of the run device pushed it about 0.2 V below ground, so the device above it leaked from the supply until the node recovered.
A minimum nfet driven by runb held the node at ground as a first fix. The present ring has no such node, because the tick driver is a plain inverter on a full-swing node and the inner node of the entry gate is tied to g0 while the ring is stopped.
The remaining tail settles within about 50 ns of a stop, so the bench takes off_na from 105 ns to 145 ns after run falls.
