Mirror cascode headroom at ff_hot
=================================

The mirror of the changed conveyor is degenerated and cascoded. On its diode
side the mirror's own Vsg is all the room that the mirror device and its
cascode share, and that Vsg falls from about 0.8 V at ss_cold to about 0.45 V
at ff_hot. Once the ddcc_loop replica of the mirror cascodes had the
conveyor's length (0.5 um, where it had been drawn at 1 um), the bench gave
the diode-side cascode -13 to -36 mV at ff_hot, while the mirror device kept
140 to 190 mV. At ss_cold the split was the other way round, 64 mV on the
mirror device and 550 mV on the cascode.

Cause
-----

VBPC came from a replica that did not look like the mirror: a cascode device
at about 48 times the current density of the conveyor's cascodes, over a
bottom device of L = 2 um and 5 kOhm. Its Vsg moved over the corners quite
unlike the mirror's, so VBPC left the room to the wrong device at each end.

Fix
---

The VBPC replica is now a quarter of the conveyor's diode side: the cascode
replica at the cascodes' density (W/L 12/0.5 at 10 uA), a bottom device of
L = 1 um like the mirror, held in triode by the shared gate (W/L 5/1), and
15 kOhm for the mirror's 0.15 V drop. The boost copies scale with it. The
ddcc_loop bench now gives the mirror devices 37, 54 and 65 mV and the mirror
cascodes 360, 311 and 44 mV least at ss_cold, tt and ff_hot, over its three
input points (`signoff sim signoff/wakebiquad.toml ddcc_loop` at each
corner).
