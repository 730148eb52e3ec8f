READY margin caught by the smoothing window
===========================================

With the PD source mended, the wake bench at tt gave READY margins of -2.9
and -4.4 us although the supply current was inside 5% of its final value
0.45 us before READY.

Cause
-----

The bias current is the supply current smoothed over a centred 20 ns window.
Within 10 ns of the next PD rise the window already sees the collapsing
current, and at the end of the run it sees the zero padding. The search for
the last time outside 5% ran to the next PD rise and to the last sample, so
it always found one of these.

Fix
---

The search now stops one smoothing width before the end of the interval. The
measurement tests include a smoothed two-release run that gives a negative
margin without the guard and the true margin with it. The wake bench at tt
gives 0.58 us.
