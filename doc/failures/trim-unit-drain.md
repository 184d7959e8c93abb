# Trim units at a different drain voltage from their diode

Seen: the first cut's trim array carried 1.43 uA from a 1.1 uA share of ITRIM, and its range moved with VDDD.

Cause: the unit sources sat at about 0.6 V, a steering gate-source voltage below VDDD, while their diode sat
at about 0.13 V. The kit's long NMOS carry noticeably more current at the higher drain voltage.

Fix: every source, the reference diode included, is now a unit under a cascode finger, with the cascode gates
on ITRIM, one cascode diode above the reference. Every unit's drain then sits at the reference's own level,
and the array copies the finger ratio of 513 to 528. The range at slow_cold is 6.53 mV.
