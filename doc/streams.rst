Bit streams, health tests and the fast ring's jitter
====================================================

The raw bit is the level of the fast ring's tap at the rise of out. Its randomness comes from the
clk's period jitter as the LC chain amplifies it, and from the fast ring's own jitter over the
clk period between two samples. Long streams are made from the model, because a whole-circuit run
holds about 50 bits. None of the runs below is made by CI, and every figure on this page is from
the model or, for the ring's jitter, an estimate from .noise on the schematic.

Fast ring jitter, estimate from .noise
--------------------------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the ring's
jitter is estimated from .noise (enkjit/noise.py, deck benches/top/fastring_noise.cir). One stage
of the ring is taken out of the loop with its input at the rail that drives an edge and its output
held at half supply, on the bias cell and the ring's own line diodes. The held output turns the
noise of the stage and its bias lines into a current, and .noise gives its density S averaged from
20 MHz to 7/T, where T is the ring period from the fast ring's block run. The operating point gives
the edge current I. Over an edge of duration t the node gathers a charge error of variance
S t / 2, so its crossing moves by sqrt(S t / 2) / I, which is the noise voltage at the switching
point over the slew. The fall and rise times split the stage delay T / 7 in inverse proportion to
their currents. Edges are taken as independent, so the period jitter is sqrt(7 (s_fall^2 +
s_rise^2)), and over a clk period of 50 ns it grows with the square root of the ring periods in
it. Noise below 20 MHz (flicker, slow drift of the lines) and the correlation of the shared line
noise between stages are left out. Both would add jitter, so the estimate errs low, which is the
side that understates the entropy.

The deck runs without KLU (.options sparse), because KLU breaks .noise. The per-device
contributions show that the bias cell's poly resistor (xbias.xrs, res_high_po) makes thermal noise
in ngspice, and the run fails if it makes none. The stage's own sources carry most of the noise.

The figures at each corner are in the datasheet (Entropy).

`python3 -m enkjit.noise` prints the same figures for the corner that signoff sets, and
enkjit.noise.estimate() returns them to another bench.

Streams from the model
----------------------

At each corner the streams bench (enkjit/stream.py, `make streams`) makes its own block runs of
the chain, the counter ring and the fast ring, finds its code with the tester procedure on the
gain run's clock (top.sweep), runs the fast ring's noise estimate and the sampler bench, and then
runs the model once at that code:

- clk is 25 plain periods for the wake-up, then 100,002 periods of 50 ns with 20 ps rms Gaussian
  jitter (seed 20261224), and every out rise after the two spare periods gives one bit;
- the fast ring's phase at each out rise is out / T plus a random walk whose step is the jitter
  over 50 ns from the noise estimate, scaled by the square root of the gap (seed 20261225);
- the tap is taken as high over the first half of the ring period;
- a sample within half the sampler's dead zone (dead_zone_ps of the sampler bench) of a tap
  crossing keeps the latch's previous bit. It never takes a seeded coin toss, which would add
  entropy that the circuit does not show.

The health tests follow NIST SP 800-90B, *Recommendation for the Entropy Sources Used for Random
Bit Generation*, with a false-positive probability of 2^-20 for each test: the repetition-count
test of Sect. 4.4.1, the adaptive-proportion test of Sect. 4.4.2 with a window of 1024 samples,
and the Markov estimate of Sect. 6.3.3, whose min-entropy per bit sets both cutoffs
(enkjit/health.py). The estimate is reported and not held to any limit. A repetition-count
failure is counted once for each run that reaches the cutoff.

The figures at each corner, and what the Markov estimate shows of them, are in the datasheet
(Entropy).

Run cost
--------

The model took 58.8 s of CPU for 100,027 clk edges at tt, 56.5 s at slow_cold and 55.9 s at
fast_hot (vvp on one thread), so about 1 CPU-min for 10^5 edges. A whole streams run at one corner
took about 7 min of wall time, most of it the block runs, the noise estimate and the sampler
bench. enkjit.stream.short_stream() makes about 2 * 10^4 bits from a bench's own block runs and
code, in about 12 s of model time.
