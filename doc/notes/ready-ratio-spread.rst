READY ratio spread over corners
===============================

READY compares the replica current IRPL with 0.97 of ICHK, so the settled
ratio of the two must clear the threshold at every corner. An .op of bias_ref
and bias_dist with the detector's diodes gave an IRPL/ICHK ratio of 0.995 at
ss_cold, 1.058 at tt and 1.099 at ff_hot. At ss_cold READY then came on the
slow tail of the replica, 2.41 us after release in the wake bench, close to
the 2.5 us limit.

Cause
-----

IRPL reaches VBN through the pfet_01v8_lvt mirror of IREF in bias_dist. The
mirror's output sits at VBN (about 0.72 V) while its input sits at its own
Vsg, so the two devices saw Vsd differing by up to 0.6 V, more with a higher
supply. The replica sink also sits higher than the VBN diode, by the
detector's diode drop below VDD.

Tried
-----

Cascoding the replica sink with VBNC, so that it sits like a conveyor sink,
moved the ratios to 0.934, 0.995 and 1.037, which leaves READY unable to rise
at ss_cold. It was not kept.

Fix
---

The IREF mirror devices went to L = 4 um (same W/L), which brings the ratio to
0.995 to 1.054. The replica sink is then made 5% wider than a unit, for a
settled ratio of 1.056 to 1.105, and its RC was shortened from 200 to 160 um
of poly. The wake bench gives READY at 0.92, 1.34 and 0.67 us after release
at tt, ss_cold and ff_hot, with margins of 0.40, 0.58 and 0.34 us over the
bias current. The residual spread comes from the replica's Vds, which follows
the supply, and is what mismatch will be checked against.
