Counter ring nodes floating in power-down
=========================================

The CI run of commit b05fdb5 read powerdown_current at 14848 nA at tt, against 100 nA.
The off bench's operating point with enable low showed the counter rings' stage nodes g0 to g4 between 0.28 V and 1.59 V.
In power-down the bias cell pulls the p lines to the supply and the n lines to ground, so every starved source of the ring (candidate Z2) is off; only the run switch of stage 0 and the sampled source gates are driven, and no stage output has a path to a rail.
The phase readers and window gates behind those nodes are full inverters, and with their inputs near half supply they conduct from the supply to ground.
A revision 1 ring had a clamp on each stage; the Z2 candidate dropped them with the entry gate's change, and no power-down run was made on it before CI.

Fix: a minimum clamp on each stage, high on g0, g2 and g4 (pfet, gate go) and low on g1 and g3 (nfet, gate gob), the state the stopped ring rests in anyway, so the clamps release with go at the start.
The off deck of the CI run, re-run with the clamped ring (scratch run folder, tt, 27 C), read 4.7 nA with enable held low and 6.2 nA to 6.7 nA after enable dropped at four clk phases; the rings drew 1.7 nA each.

The clamps load the stage nodes: the ring block run of the top bench read Tc of 1.72 ns at tt, against 1.61 ns before.
A top bench run in a scratch folder on that ring (tt, extracted chain) chose the same code and read a gain of 3.10 where the CI run of b05fdb5 had passed, because ctrl then fell on another part of the chain's staircase (model gain with the chain's slope at the code 3.34, x_local 2.76; see doc/failures/lcchain-slope-ripple.rst); sample 5 read 2.36.
The ring's sources were widened by 4.5%, which brings Tc back to 1.61 ns at tt (1.93 ns at slow_cold, 1.85 ns at fast_hot; ring block runs with the top bench's decks in a scratch folder).

The CI run of commit db63a9d in a clean clone read 4.70 nA with enable held low and 6.68 nA at worst after enable dropped (powerdown_current met).
