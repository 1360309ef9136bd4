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

Runs of the fastring_noise bench (benches/design.toml, the commands of `make noise`), code of
commit 5774b5f, schematics:

.. list-table::
   :header-rows: 1

   * - figure (estimate from .noise)
     - tt
     - slow_cold
     - fast_hot
   * - ring period (block run)
     - 1823.8 ps
     - 3071.6 ps
     - 1137.5 ps
   * - period jitter
     - 4.92 ps
     - 7.29 ps
     - 3.68 ps
   * - jitter over one clk period, 50 ns
     - 25.8 ps
     - 29.4 ps
     - 24.4 ps
   * - fall and rise current
     - 9.86, 7.66 uA
     - 8.90, 4.51 uA
     - 11.42, 12.32 uA
   * - stage sources' share of the noise, fall and rise
     - 94%, 63%
     - 95%, 67%
     - 94%, 59%
   * - poly resistor's share, fall and rise
     - 0.038%, 0.061%
     - 0.043%, 0.041%
     - 0.036%, 0.077%

slow_cold is ss, 1.62 V, -20 C with high R and C, and fast_hot is ff, 1.98 V, 85 C with low R
and C. `python3 -m enkjit.noise` prints the same figures for the corner that signoff sets, and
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

Runs of the streams bench (the commands of `make streams`), code of commit cbdabce, LC chain
extracted and the other blocks on their schematics for the block runs, all figures from the model:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - bits
     - 100,000
     - 100,000
     - 100,000
   * - ones fraction
     - 0.5010
     - 0.5006
     - 0.4993
   * - Markov min-entropy per bit
     - 0.304
     - 0.847
     - 0.289
   * - the same with no jitter anywhere
     - 0.274
     - 0.848
     - 0.138
   * - longest run
     - 6
     - 3
     - 22
   * - repetition-count cutoff, failures
     - 67, 0
     - 25, 0
     - 71, 0
   * - adaptive-proportion cutoff, failures
     - 888, 0
     - 645, 0
     - 895, 0
   * - samples in the dead zone
     - 549
     - 333
     - 895
   * - cycles not reading 2'b10
     - 0
     - 0
     - 0
   * - model gain at this code
     - 6.50
     - 5.83
     - 6.02
   * - cstart, window
     - 2, 3 codes
     - 2, 4 codes
     - 2, 3 codes
   * - ring period, ring_fraction
     - 1823.8 ps, 0.415
     - 3071.6 ps, 0.278
     - 1137.5 ps, 0.956
   * - ring jitter over 50 ns (estimate from .noise)
     - 25.8 ps
     - 29.4 ps
     - 24.4 ps
   * - sampler dead zone
     - 5 ps
     - 5 ps
     - 5 ps

What the Markov estimate shows
------------------------------

The estimate shows that no stream is stuck or biased: the ones fraction is within 0.001 of a half,
no run is longer than 22 bits, and both tests pass at the cutoffs that it sets. It
cannot show how much of a bit is random. It sees only how a bit depends on the one before, and
the clk period is not a whole number of ring periods, so the ring's phase steps by ring_fraction
from sample to sample and the bits follow a pattern that spans several samples. A first-order
model reads that pattern as entropy. The same sampling with no jitter at all, whose true entropy
is 0, reads 0.274 bits per bit at tt, 0.848 at slow_cold and 0.138 at fast_hot, against 0.304,
0.847 and 0.289 for the jittered streams. At fast_hot, where 50 ns is close to a whole number of
ring periods, the silent pattern is slow and the jitter's share shows, but at slow_cold the two
cannot be told apart. The stream's own figure is therefore an upper bound of the first-order kind and not a
measure of the jitter's entropy. The cutoffs set from it are the cutoffs of a source that claims
that much, and passing them shows only that the stream does not behave worse than that claim.

Run cost
--------

The model took 58.8 s of CPU for 100,027 clk edges at tt, 56.5 s at slow_cold and 55.9 s at
fast_hot (vvp on one thread), so about 1 CPU-min for 10^5 edges. A whole streams run at one corner
took about 7 min of wall time, most of it the block runs, the noise estimate and the sampler
bench. enkjit.stream.short_stream() makes about 2 * 10^4 bits from a bench's own block runs and
code, in about 12 s of model time.
