Sampler output left floating
============================

In a scratch sweep of the first-cut sampler at tt (/work/run/ring/scan.sp), a clk edge 75 ps ahead of the input crossing left outp at 0.6 V for the whole clk high phase. The latch had started to resolve towards outp low while inn was high, and the crossing then turned off the input device under outp, so nothing pulled outp the rest of the way down. raw happened to stay low, but the sampler sat on the edge of a both-low decision. A weak cross-coupled nmos pair with its own clocked foot was added under outm and outp, so the winning side completes its pull-down whatever the inputs do. The sweep then found clean decisions on both sides of a single 5 ps step.
