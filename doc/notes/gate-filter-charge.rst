Release broken by the source gate filter
========================================

The first source gate filter (600 kOhm and 2 pF from pref to the sources'
gates, shorted by XMF until PDB) took a fifth off the model's BP noise, but
on the schematic BP settled 5.4 us after release at ss_cold, READY rose
2.6 us before the supply current was within 5%, and the release kick was
28 mV (wake and release benches with `--schematic`, 2026-12-25).

Cause
-----

In power-down the clamp holds pref, and through XMF the MIM's free plate,
at vddg. After release only XMRN's current, 5.5 uA at ss_cold, pulls the
node down, and the MIM needs about 3 pC, so the sources are still nearly off
when PDB rises at 0.48 us. The rest then relaxes through the 600 kOhm with a
1.5 us time constant, while x and z cannot carry their signal current.

Fix
---

Until PDB a diode of a source's size with 4 kOhm and a sink of five VBN
units join pref through switches on pdh. The node charges six times faster
and sits at the same current density, so it is at its final voltage when
the switches let go. On the schematic BP settles 1.60 us after release at
ss_cold, as without the filter, and the kick is 3.4 to 6.9 mV over the
corners.

The gate filter was later left out of the conveyor (note on READY before
the source gate filter settles), and with it the drawing that this note
describes.
