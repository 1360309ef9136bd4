Runs at the crossings of the ranges
===================================

The corners of the specification put the slow process with low supply and cold, and the fast
process with high supply and hot. These runs take each block's shortest bench to the other
combinations that the ranges allow, outside CI. `make crossings` runs the bias bench, the sampler
bench and the block runs of the chain and the rings at three of them, and the whole circuit at the
slowest (benches/crossings.toml).

The figures of these runs are in the datasheet (Crossings of the ranges).
