Sample gains moved with the warm-up length
==========================================

With the warm-up cut from 8 to 5 clk periods, the CI run of commit d890547 read sample 1's gain as 5.38 against 4.86 and sample 5's as 3.09 against 3.32 in the run of 046dfed, and every sample's parity skew changed its sign, while the step and integrator moved the gain by 1.2% or less.
The parity flop toggles only in operation, so 3 fewer warm-up periods hand the bench's even clk edges to the other path, and under mismatch the two paths' rings land the switch on different steps of the chain's latency staircase; a run of d890547 with the warm-up at 8 periods read the old gains and skews (doc/design_runs.rst, Warm-up length and the parity paths).
Not fixed here: the datasheet's figures hold for the logic as it is, and the linear chain of the architecture's revision 3 (pending lcchain_linearity) removes the staircase that makes the two paths' gains differ.
