Counter ring slower at high supply than its swing explains
==========================================================

Between 1.80 and 1.98 V at tt the counter ring's period rises from 2.70 to 3.30 ns (22%) on its own bench, whose reference is an ideal 5 uA source, while the swing rises by 10%.
The bias cell is not the cause, because its reference rises by 2.2% over the same step (4.99 and 5.10 uA on the bias bench), the ring's current rises by 5%, and the ring's floating source gates stay within 4 mV of their lines at both supplies.
The slowing is in the stage: with the same source currents, a stage output takes 31% longer to rise from 10 to 50% of the supply at 1.98 V (1.54 against 1.18 ns), and the delay from one stage's half-supply crossing to the next grows by 25%.
The runs point at the part of each transition that the input's slow edge times through the input transistor rather than the stage's own source, as in the chain's staircase (lcchain-slope-ripple.rst), but they do not yet show it.
The fix therefore belongs in the stage and not in the bias cell, and it has not been made.

The runs were a scratch copy of benches/blocks/cntring.sp on the schematic at tt with `--at vdd=1.8,1.98`, which also saved the source gates and three stage outputs, and the bias bench at the same two supplies.
