HP peaking on the drawn conveyor
================================

The first whole run with ddcc and bias_dist simulated from their extracted
layouts met every row that the schematic met but two. HP at 10 fo rose to
+2.20 dB at tt against the specification's 1 dB, and the project row
hp_peak gave 3.71, 4.00 and 4.41 dB at tt, ss_cold and ff_hot, near 19 to
20 MHz (`signoff run signoff/wakebiquad.toml`, 2026-12-25). LP at 10 fo
fell to -27.4 dB at ff_hot.

Cause
-----

The channel tracks of out, mir, X and Z run side by side across most of the
cell. The extraction gives 130 fF on out and 119 fF on mir, against the
schematic's estimates of 15 and 5 fF, and coupling of 34 fF between mir and
out, 28 fF between X and out, 22 fF between X and Z and 16 fF between X and
mir. The mirror's pole falls and the output couples back into the first
stage, so the second loop through node D (see the note on follower peaking
inside the filter) loses its damping. Removing the five largest couplings
from the extracted netlist by hand brought HP at 10 fo back to +0.85 dB at
tt, so the coupling is most of the effect and the node capacitance the rest.

Fix
---

The compensation was resized on the extracted netlist: the Miller MIM went
to 21 x 21 um (0.88 pF) and Rc to 13 kOhm. The larger capacitor copies more
x-node current into z, so R4 rose to 11.3 kOhm for Q and BP gain, and C1
and C2 shrank to 68.2 um squares to bring fo back. The clean-clone run of
.ci/run then gives HP at 10 fo of +0.25 dB at tt, hp_peak of 1.41, 2.13 and
1.60 dB, and fo of 1.537, 1.244 and 1.957 MHz at tt, ss_cold and ff_hot. A tighter layout with
quiet tracks between out, mir and X would lower the coupling itself, and
the compensation would then be sized again.

At the crossing of ff devices, -40 C, 1.98 V and low passives, two empty
tracks between out, mir, X and Z halved the couplings but left HP peaking
at 3.41 dB, since the total wiring capacitance on those nets matters more
than the coupling between them (see the HP peaking crossing record in
doc/attempts/).

The Miller MIM is now 24 x 24 um (1.15 pF) with Rc of 10 kOhm, R4 of
11.7 kOhm and C1 and C2 of 67.9 um squares. The larger capacitor had raised
the release kick at ss_cold over its 10 mV while the z hold did not clamp
at 1.62 V, so it was built together with the clamping hold.
