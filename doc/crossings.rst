Runs at the crossings of the ranges
===================================

The corners of the specification put the slow process with low supply and cold, and the fast
process with high supply and hot. The runs below take each block's shortest bench to the other
combinations that the ranges allow, outside CI. `make crossings` runs the bias bench, the sampler
bench and the block runs of the chain and the rings at three of them (benches/crossings.toml).

Bias cell and fast ring
-----------------------

Runs of the bias bench and of the fast ring's block deck with the bias cell, one corner each, by
`signoff sim` on a design configuration with the crossing corners added, schematics.

.. list-table::
   :header-rows: 1

   * - corner
     - start_ns
     - settle_ns
     - fast ring (MHz)
     - ring_fraction
   * - tt (for reference)
     - 55.9
     - 86.9
     - 548
     - 0.42
   * - ss, 1.62 V, -20 C, low R and C
     - 42.8
     - 125.8
     - 384
     - 0.18
   * - ff, 1.62 V, 85 C, low R and C
     - 53.9
     - 103.7
     - 712
     - 0.59
   * - ff, 1.98 V, 85 C, high R and C
     - 62.6
     - 119.1
     - 805
     - 0.24
   * - ff, 1.62 V, 85 C, high R and C
     - 62.8
     - 100.8
     - 622
     - 0.11

Every bias start stays under 500 ns and every fast ring above 300 MHz.

LC chain
--------

The extracted chain in its own bench (benches/lcchain.sp, 2.5 uA lines), one corner each.

.. list-table::
   :header-rows: 1

   * - corner
     - x
     - L_f (ns)
   * - ss, 1.62 V, -20 C, low R and C
     - 4.49
     - 7.35
   * - ff, 1.62 V, 85 C, low R and C
     - 4.47
     - 7.55
   * - ff, 1.62 V, 85 C, high R and C
     - 4.41
     - 7.60
   * - ff, 1.98 V, 85 C, high R and C
     - 3.38
     - 11.21

With its lines held at 2.5 uA the chain slows at fast and hot, and x falls to 3.38, still above
3.0. In the macro the bias cell's line currents rise at fast_hot (3.4 uA and 3.9 uA), which keeps
L_f at 7.2 ns there.

Whole run of make crossings
---------------------------

`signoff sim benches/crossings.toml` over bias, sampler and blocks, at commit a590b7c with the
drawn chain, each at normal priority with three cores, beside the design runs of
doc/design_runs.rst (the same commands as `make crossings`, with run folders of their own).

Bias bench: start_ns 42.8, 53.9 and 62.6 and settle_ns 125.8, 103.7 and 119.1 at the three
crossings, as in the table above.

Sampler bench (schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - dead zone
     - offset
     - current
     - input edge
   * - ss, 1.62 V, -20 C, low R and C
     - 5 ps
     - -76.4 ps
     - 0.84 uA
     - 128 ps
   * - ff, 1.62 V, 85 C, low R and C
     - 5 ps
     - -53.8 ps
     - 0.95 uA
     - 97 ps
   * - ff, 1.98 V, 85 C, high R and C
     - 5 ps
     - -33.8 ps
     - 1.27 uA
     - 77 ps

The dead zone stays at the bench's 5 ps step, within the 20 ps of sampler_dead_zone.

Block runs of the top bench (enkjit.blocks: the extracted chain and the counter and fast rings'
schematics, each fed from the bias cell's schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - x
     - L_f
     - Tc
     - L_f / Tc (tt 4.23)
     - first tick after run
     - fast ring
   * - ss, 1.62 V, -20 C, low R and C
     - 4.46
     - 5.96 ns
     - 1.46 ns
     - 4.09 (-3.3%)
     - 2.31 ns
     - 384 MHz
   * - ff, 1.62 V, 85 C, low R and C
     - 4.76
     - 5.09 ns
     - 1.23 ns
     - 4.13 (-2.4%)
     - 1.37 ns
     - 712 MHz
   * - ff, 1.98 V, 85 C, high R and C
     - 4.14
     - 10.99 ns
     - 2.89 ns
     - 3.80 (-10.1%)
     - 1.41 ns
     - 805 MHz

x stays above 3.0 and the fast ring above 300 MHz at every crossing. L_f/Tc misses the plan's
"within 10% of its tt value" by 0.1% at ff, 1.98 V, 85 C, high R and C, where the high resistors
cut the bias cell's line currents: the chain slows to an L_f of 10.99 ns, near the top of its
6 to 11 ns budget, and the counter ring to a Tc of 2.89 ns, 17 ticks to a clk period.

The tester procedure on the model with these block runs (`python3 -m enkjit.window` on the three
run folders) finds:

.. list-table::
   :header-rows: 1

   * - corner
     - passing codes
     - code set
   * - ss, 1.62 V, -20 C, low R and C
     - 0 to 3
     - 1
   * - ff, 1.62 V, 85 C, low R and C
     - 1 to 3
     - 2
   * - ff, 1.98 V, 85 C, high R and C
     - 1 only
     - 1

At ff, 1.98 V, 85 C, high R and C the window is one code: the fall of ctrl at tick cstart + 16
comes after the next edge has entered. The cause, the widths tried and the fix proposed are in
doc/failures/crossing-window-fixed-width.rst, and the miss stands on the pending list
(crossing_window). No whole-circuit run was made at the crossings. The crossing ff, 1.62 V, 85 C,
high R and C of the first table was not part of this run.

An earlier try at the lowest priority beside the CI run of commit 2a7d741 timed out on two
sampler and two block runs, starved of CPU, and ran its one finished block run on the chain's
schematic, which has carried no wire load since the layout landed; it is replaced by the run
above.
