Boost release kicked the lines and the reference
================================================

When the boost mirrors and the boost diodes had their own switches on each line, letting them go moved the n lines by 13 mV to 25 mV at slow_cold, because the sources stopped a few ns before or after the diodes.
Each line now has a single switch to a replica, and the release runs in order: link opens the line switches, boost then takes the replica gates off the core, and clear grounds them last.
Taking the replica gates off the core still put the switches' channel charge on nbias and pbias, which fell by about 4 mV and took the reference current 6% low for a nanosecond, and the start_ns measure at slow_cold read the release at 232 ns as a late start.
A dummy device on each core node now takes back that charge, and link and boost have slower edges, which leaves a glitch of 3% at tt and slow_cold and moves no line by more than 0.03%.
