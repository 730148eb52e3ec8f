LP offset from x-to-z current mismatch
======================================

The offset bench at tt (30 samples, fixed seed) gives a signed LP offset
sigma of 23 mV, and 12 of the 30 samples exceed the specification's 20 mV.
This is open.

Cause
-----

LP - VCM carries R2 Ios1 + R3 Ios2 + R1 Ios3, where Ios is the mismatch
between a conveyor's x and z currents. The x and z sinks are single units of
W/L 2/1 at 10 uA (10 um2 a sink) and the drivers are pfet_01v8_lvt of 60 um2,
both near moderate inversion, so each carries about 1% of current mismatch
sigma, roughly 0.7 to 1 uA of Ios a conveyor, against the 0.3 uA budget. The
pairs' own offset (about 1.6 mV a conveyor) is a small part.

Planned fix
-----------

Sinks and drivers need lower gm/I and more area: sink units of longer L with
the VBN diode and tails to match, and longer drivers. Both move the first
stage's load and the x-node capacitance, so fo and the phase margin are closed
again with them when the corners and mismatch are closed.
