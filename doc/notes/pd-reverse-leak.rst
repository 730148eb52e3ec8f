Power-down current through the mirror in reverse
================================================

The supply bench at ff_hot gave 96.7 nA in power-down against the 100 nA
limit. An .op with one supply a block put 88.6 nA in the filter, all of it
flowing into VCM.

Cause
-----

The mirror and first-stage output nodes of each conveyor were clamped to
VDD. Both are drains of pfet_01v8_lvt devices whose sources sit on the gated
rail, so the mirror conducted in reverse from the clamped nodes into the rail
and held it at 1.95 V with the header off. From there the drivers and the
low-threshold cascodes, off by only 0.1 V, leaked into the x and z nodes and
on into VCM.

Fix
---

The two clamps now tie the mirror and first-stage output to the gated rail.
With nothing to feed it but the header's own leakage, the rail falls to about
0.15 V in power-down and every path from VDD into VCM runs through the
header. The filter then draws 0.22 nA, and the supply bench at ff_hot gives
8.4 nA for the whole macro. The integrator nodes move by a few per cent at
release in either form (the wake bench's tone-off run at tt), and BP still
settles 0.9 us after release at tt. The note on the integrator kick at release
follows what the gated-rail clamps did to the first release at ff_hot.
