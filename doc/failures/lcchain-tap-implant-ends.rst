LC chain tap implant ends at the block's sides
==============================================

The drawn chain broke the kit's nsd.5a and psd.5a (0.125 um of implant around diffusion and tap) at four places, both supply rails at x = 0 and x = 61.75 um, which signoff's DRC passed because the kit's KLayout deck checks only the implants' width and space.
layout/lcchain.py drew each rail's tap implant to the ends of its tap, which is right where the next tile's implant continues it but leaves no enclosure at the block's two sides.
rails() now draws the tap implant 0.125 um past the taps at the block's sides, inside the nwell's 0.2 um, and tests/test_layout.py holds the drawn chain to both rules.
