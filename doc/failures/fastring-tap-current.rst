Fast ring frequency and tap current
===================================

Once its measures ran, the first cut of the fast ring oscillated at 552 MHz and drew 69 uA at tt, against about 410 MHz and 50 uA. A scratch run with the tap on its own supply showed 28 uA in the single-to-differential stage alone. Most of that was the weak cross-coupled pair on inp and inn fighting the drivers at every edge (11 uA), and crowbar current in the 0.84 um tap nand, whose input n4 has a slow starved edge. The cross-coupled pair was removed, the tap nand was cut to minimum devices and the drivers to 0.84/0.42 um, which holds the skew near 13 ps without the pair. The starved sources were then set to 3.42/6.84 um for 410 MHz, which gives 41 uA in all.
