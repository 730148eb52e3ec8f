READY ratio spread over corners
===============================

READY compares the replica current IRPL with 0.97 of ICHK, so the two must
agree closely at every corner once the bias has settled. An .op of bias_ref
and bias_dist with the detector's diodes gives an IRPL/ICHK ratio of 0.995 at
ss_cold, 1.058 at tt and 1.099 at ff_hot. This is open.

Cause
-----

IRPL reaches VBN through the pfet_01v8_lvt mirror of IREF in bias_dist, whose
output sits at VBN (about 0.72 V) while its input sits at its own Vsg, so the
two devices see Vsd differing by 0.3 to 0.6 V, and the difference grows with
the supply. The replica sink also sits at a higher Vds than the VBN diode.
At ss_cold the 2.5% left above the threshold puts READY on the slow tail of
the replica (2.41 us in the wake bench), and at ff_hot READY can cross while
IRPL is still 12% short of its final value.

Tried
-----

Cascoding the replica sink with VBNC, so that it sits like a conveyor sink,
moved the ratios to 0.934, 0.995 and 1.037. That is the current that the
conveyor sinks carry, but it leaves READY unable to rise at ss_cold, so it
was not kept.

Planned fix
-----------

Match the Vsd of the IREF mirror (a cascode or a longer L on its output) and
then trim the replica to about 1.02 of ICHK, checked with mismatch samples.
