LC chain bench stopped at fast_hot
==================================

The first lcchain bench run at fast_hot stopped at 985 ns with "timestep too small" on the branch of the ctrl source, which drove a kit buf_4 directly, so every measure after that time failed and chain_x kept a value from an earlier edge.
The same deck ran through at tt and slow_cold.
Every source of the bench now drives its kit buffer through 100 ohm, and the deck runs at every corner with trapezoidal integration.
