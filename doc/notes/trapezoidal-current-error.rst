Reference current drifting under trapezoidal integration
========================================================

The startup bench at ss_cold reported an IREF settling time of 9 us, and the
two 10 uA sinks of bias_ref moved apart by 1.5% over 24 us while every node
voltage stayed fixed to five digits.

Cause
-----

With the default trapezoidal method and reltol of 1e-4, the currents through
the diode-loaded sink outputs carried an integration error that grew with the
time step. The same deck with method=gear, reltol of 1e-6 or a tighter chgtol
held both currents at their .op values.

Fix
---

The signoff configuration runs every bench with method=gear. The startup
bench then settles in 80 ns at every corner. This matters for READY, which
compares two currents to 3%.
