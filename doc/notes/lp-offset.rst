LP offset from x-to-z current mismatch
======================================

With the first conveyor the offset bench at tt (30 samples, fixed seed) gave
a signed LP offset sigma of 23 mV, and 12 of the 30 samples exceeded the
specification's 20 mV.

Cause
-----

LP - VCM carries R2 Ios1 + R3 Ios2 + R1 Ios3, where Ios is the mismatch
between a conveyor's x and z currents. The x and z sinks are single units of
W/L 2/1 at 10 uA (10 um2 a sink) and the drivers are pfet_01v8_lvt of 60 um2,
both near moderate inversion, so each carries about 1% of current mismatch
sigma, roughly 0.7 to 1 uA of Ios a conveyor, against the 0.3 uA budget. The
pairs' own offset (about 1.6 mV a conveyor) is a small part.

Fix
---

Longer sinks and drivers alone did not reach the limit (LP offset record,
attempts 1 to 3). The conveyor was changed instead (conveyor offset design
note): the x and z currents are now set by degenerated nfet_01v8 drivers and
pfet_01v8 standing sources, and the mirror is degenerated and cascoded. The
offset bench now meets the row at every signoff corner, with the figures in
the LP offset record.
