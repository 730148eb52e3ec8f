Release kick from pdh beside VBN
================================

With the source gate filter first drawn, the drawn core missed the
release_kick row at ff_hot. A and LP sat 9.2, 6.2 and 13.0 mV from VCM after
the hold at tt, ss_cold and ff_hot, against 4.7, 3.4 and 6.9 mV on the
schematic (release bench, `signoff sim signoff/wakebiquad.toml release`
with and without `--schematic`).

Cause
-----

The excess came from the conveyor's wiring, not from its devices or from
bias_dist. With bias_dist simulated from its schematic the drawn conveyors
still gave 13.4 mV at ff_hot, and the schematic's devices with the extracted
wiring capacitance gave 13.2 mV. Taking out single couplings showed that
pdh to VBN, 5.1 fF per conveyor, was worth 4 mV of it. pdh's lower track had
grown to reach XMSS, XMSD and XMF and ran beside VBN above XMRN and XMBS.
pdh falls by the whole supply at PDB in all three conveyors at once, and the
step on VBN dips every tail just as the z hold lets go. About 0.8 mV came
from nbs beside the gate of XMBS.

Fix
---

pdh's lower track now lies between pbd and p3, clear of VBN. pbd's riser
stands between those of Z and pdh, because pdh's riser next to Z's cost
another 1.1 mV. With bias_dist from its schematic the kick at ff_hot fell to
8.9 mV, and the drawn-core figures are in the Layout record. The coupling of
nbs to VBN inside XMBS is left as drawn.

The gate filter was later left out of the conveyor (note on READY before
the source gate filter settles), and with it the drawing that this note
describes.
