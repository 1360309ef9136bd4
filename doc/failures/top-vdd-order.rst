Block runs at the wrong supply
==============================

Block runs of the top bench at 1.62 V and 1.98 V gave the same delays as at 1.8 V.
Each deck set its own vdd parameter ahead of the corner's model header, and the header's own vdd, which comes later, was the one used.
The decks now set vdd after the header, so a block run is always at the supply that it names.
