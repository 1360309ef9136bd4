Window of one code at the fast, hot, high-resistance crossing
=============================================================

The block runs of `make crossings` at commit a590b7c read, at ff, 1.98 V, 85 C, high R and C, a counter period of 2.89 ns, 17 ticks to a clk period, and the tester's window on the model was one code, whose switch came 1.03 ns into an 11.0 ns fast flight.
ctrl fell at tick cend = cstart + 16 of the ring that clk(n + 1) started, so every code above 1 carried the fall past the next edge (dbug 2'b11), and a die 10% slower would stop that ring before tick cend and leave ctrl high; no single width in ticks served the corners, the samples and this crossing (W 12 to 16 tried with `python3 -m enkjit.window --width`).
ctrl now falls at the earlier of tick cend and tick N_p' - 3 on that ring (FALL_LEAD in rtl/enkjit_timing.sv), which the window aid checked at the worst fraction of the count for every period where N_p' - 3 governs; F = 2 left less than 5 ns before the next edge there, and F = 3 gives a window of three codes at the crossing (datasheet, Crossings of the ranges).
