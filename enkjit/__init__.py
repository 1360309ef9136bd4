"""enkjit: measurement, model driver and tester procedure of the entropy-source macro."""
