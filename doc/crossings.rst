Runs at the crossings of the ranges
===================================

The corners of the specification put the slow process with low supply and cold, and the fast
process with high supply and hot. The runs below take each block's shortest bench to the other
combinations that the ranges allow, outside CI. `make crossings` runs the bias bench, the sampler
bench and the block runs of the chain and the rings at three of them, and the whole circuit at the
slowest (benches/crossings.toml).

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
drawn chain (the first three commands of `make crossings`); the circuits have not changed since.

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

Tester window with the fall rule
--------------------------------

The tester procedure on the model with these block runs and the logic's fall rule (ctrl falls at
the earlier of tick cend and tick N' - 3 of the other ring), from `python3 -m enkjit.window --lead 3`
on the three run folders. The switch is the code's switch time after the edge enters the chain,
over the fast flight. The last column is the least time from the fall to the next edge's entry over
counter periods swept from the shortest at which N' - 3 governs to 15% beyond the run's own, which
puts the count at every fraction.

.. list-table::
   :header-rows: 1

   * - corner
     - passing codes
     - code set
     - switch
     - N
     - fall after exit, before entry
     - least before entry where N' - 3 governs
   * - ss, 1.62 V, -20 C, low R and C
     - 0 to 3
     - 1
     - 0.39
     - 34
     - 9.50 ns, 23.37 ns
     - 6.66 ns
   * - ff, 1.62 V, 85 C, low R and C
     - 1 to 3
     - 2
     - 0.47
     - 40
     - 9.54 ns, 26.68 ns
     - 6.95 ns
   * - ff, 1.98 V, 85 C, high R and C
     - 2 to 4
     - 3
     - 0.63
     - 17
     - 17.53 ns, 9.93 ns
     - 6.47 ns

At ff, 1.98 V, 85 C, high R and C the ring counts 17 ticks, so tick N' - 3 governs the fall, and
the window holds three codes with the code's switch at 0.63 of the fast flight. A fall lead of 2
ticks left 4.68 to 4.84 ns before the next edge in the same sweep over the corners, samples and
crossings, under
the 5 ns of fall_before_entry, so the logic takes 3 (doc/failures/crossing-window-fixed-width.rst).

Whole circuit at ff, 1.98 V, 85 C, high R and C
-----------------------------------------------

`make crossings` runs the top bench there (`signoff sim benches/crossings.toml top --corner
ff_hot_high_rc`): block runs, tester procedure on the model, and the whole circuit with the code so
found.

The run was made at commit da590d0 with an 11 ps maximum step (the deck's step then; CI now runs
10 ps), with nine other whole-circuit runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 1.98 V, 85 C, high R and C
     - limit
   * - code (cstart, cend), window on the model
     - 3, 19; 3 codes
     - at least 3 codes (project)
   * - switch_fraction (model)
     - 0.63
     - 0.15 to 0.85 (project)
   * - N_e, N_o (model)
     - 17, 17
     -
   * - dbug misses in the gain run
     - 0
     - 0
   * - gain
     - 4.09
     - at least 3.0
   * - fit of out(n) on in(n) and in(n - 1), even and odd cycles
     - 3.33, -2.25; 3.17, -2.31
     -
   * - model gain, two-point x; with the chain's slope at the code
     - 5.30; 3.76
     -
   * - x, x_local
     - 4.14, 3.06
     -
   * - fall after exit, before entry
     - 19.1 ns, 9.7 ns
     - 2 ns, 5 ns (project)
   * - ctrl_rms_ps, ctrl_history (standard error)
     - 3.32, 0.0013 (0.0010)
     - 4, 0.05 (project)
   * - minority bits among valid bits
     - 20 of 50
     - at least 10
   * - wake-up
     - 0.975 us
     - at most 1.5 us
   * - active current, analog blocks
     - 169.7 uA
     -
   * - CPU time of the top bench
     - 70.5 min
     -

The whole circuit runs through this crossing: every cycle of the gain run reads 2'b10, the fall
comes 9.7 ns before the next edge enters (tick N' - 3 governs, at 17 ticks to a clk period), and
the gain is 4.09 with the switch at 0.63 of the fast flight. The fit gives out(n) = 3.33 in(n) -
2.25 in(n - 1), the mechanism of the gain equation.

The crossing ff, 1.62 V, 85 C, high R and C of the first table was not part of these runs.
