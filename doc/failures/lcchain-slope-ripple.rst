LC chain latency slope is not constant in mid-flight
====================================================

A sweep of the mode switch time in 0.5 ns steps over one edge's flight, at tt on the extracted chain with the bias cell, gave a latency that falls along a staircase rather than a line.
The local slope between neighbouring points ran from 1.45 to 5.68, with a period of about 2.5 ns, which is two stage delays.
It is low while a rising stage (p source) is switching and high while a falling stage (n source) is switching.
Its mean over the flight (0.9 to 6.4 ns after the edge enters) is 3.72, so x = 4.72, while the chain block run's two points at 0.3 and 0.6 of the flight give x = 4.98 on the same netlist.
The slope that a 20 ps jitter sees is the local one at the tester's ctrl time, so the transistor gain depends on where in the ripple the chosen code lands, and a model that takes x from two fixed points can differ from the transistors by about the size of the ripple.
The stage has not been changed for it yet. The chain's own bench takes x as the least-squares slope over ten switch times from 0.1 to 0.7 of the flight, which averages about two ripple periods.
