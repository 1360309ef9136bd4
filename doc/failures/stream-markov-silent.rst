Markov estimate of a silent stream
==================================

The model stream at slow_cold read 0.847 bits per bit by the Markov estimate, and the same sampling with no jitter anywhere read 0.848.
The clk period holds 16.278 ring periods there, so the ring's phase steps by 0.278 from sample to sample and the bits follow a pattern over several samples that a model of one previous bit reads as entropy.
The streams bench now prints the silent stream's estimate beside its own, and the missing estimate of the jitter's entropy stands as pending row stream_min_entropy.
