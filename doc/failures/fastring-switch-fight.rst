Fast ring slow at fast_hot
==========================

With ideal 2.5 uA references into its local diodes the first-revision fast ring ran at 431 MHz at tt, 318 MHz at slow_cold and 152 MHz at fast_hot.
The stage delays at fast_hot showed falls of about 500 ps against 180 ps at tt.
With the 1 um p switch and 0.5 um n switch, both starved paths of a stage conducted while its input slewed across the wide window between the thresholds at 1.98 V and low Vt, so the output waited for the input to reach the rail.
Every switch is now minimum and the sources are 10 um and 2.95 um, which gives 548 MHz at tt, 326 MHz at slow_cold and 879 MHz at fast_hot in the block deck.
Switches with longer channels balanced the corners better but cut the frequency by almost half, and a sharpening inverter after each stage took 66 uA for 500 MHz at tt.
