Phase toggles on the divided tick
=================================

The first flow run of the divided-tick counter read -2.24 ns of setup slack at the slow corner (ss_n40C_1v60) on the fall toggles, and -0.15 ns on the Johnson divider's own loop.
Each fall toggle reaches the fall toggles of the other three phases through ctrl_other, which OpenSTA timed as a one-tick path, and the divider's outputs drove all twenty phase registers, which slowed their clock-to-output delay by about 0.2 ns.
Only the end target's phase ever toggles while the targets stand, so flow/enkjit.sdc drops the setup check between phases, and an inverted copy of the divider now clocks the phases, which brought the slack to +0.036 ns.
