Boost devices read high through the narrow-width effect
=======================================================

In the first boost, seven line mirrors and seven block diodes were drawn as single devices of 7 um and 14 um.
At slow_cold the p lines rose to a gate-source voltage of 1.29 V during the boost against a final 1.19 V, and then took 200 ns to come back.
A DC run at slow_cold showed the cause: at the same gate voltage a 7 um nfet carries 2.29 uA per um, a 2 um one 1.94 and a 1 um one 1.55, so the wide mirror sank about 48% more than seven lines would.
The replicas are now built from unit devices of the lines' own sizes, 1 um nfets and 2 um pfets, and the lines leave the boost within 0.05% of their final value.
