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

Not run whole
-------------

`signoff sim benches/crossings.toml` over bias, sampler and blocks was started at the lowest
priority beside design runs and the CI run of commit 2a7d741, one run at a time:

- bias: the three crossing corners read start_ns 42.8, 53.9 and 62.6 and settle_ns 125.8, 103.7
  and 119.1, as in the table above.
- sampler: ff, 1.98 V, 85 C, high R and C reads a dead zone of 5 ps (offset -33.8 ps, 1.27 uA).
  The other two crossings timed out at 30 min, starved of CPU; that is no design result.
- blocks: two crossings timed out in the same way. The one that finished, ff, 1.62 V, 85 C, low
  R and C, read L_f 3.01 ns, Tc 1.23 ns and L_f/Tc 2.44, but on the chain's schematic, which has
  carried no wire load since the layout landed; it does not stand for the drawn chain (7.55 ns
  there in the table above). benches/crossings.toml now takes the drawn chain.

`make crossings` has therefore still not run whole, and the counter ring and sampler at the
crossings stay on the pending list.
