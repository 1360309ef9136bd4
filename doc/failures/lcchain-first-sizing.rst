LC chain latency and ratio off target
=====================================

The first chain had 2 by 1 um input pairs with 4 um and 2 um fast sources, and the lcchain block run at tt gave a fast latency of 3.4 ns and x = 8.2, against 8 ns and 4.5.
The stage load was too small for the fast current, and x came out well above the source ratio of 5 because the fast mode loses part of its current to the switch and to the charge on the source node.
The input pairs were widened to 3 and 1.5 um and the fast sources cut to 3 and 1.5 um (a ratio of 4), which gives a fast latency of 7.3 ns and x = 5.1 at tt.

The same runs showed that the latency against the time of ctrl is a straight line only in mid-flight, and that its slope differs from x - 1 taken from the steady fast and slow latencies (4.4 against 4.1 for the second cut at tt).
The model therefore takes x from that slope (two mid-flight runs in the top bench), because the slope is what the gain sees.
