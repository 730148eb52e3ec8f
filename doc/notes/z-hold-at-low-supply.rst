z hold at low supply
====================

At ff, -40 C, 1.62 V with low passives the release kick on the drawn core is
27.1 mV against the project's 10 mV (`make crossings`).

Cause
-----

At 1.62 V the NMOS half of the conveyor's z switch has no gate drive and the
PMOS half alone conducts, so the hold does not clamp z. A and LP follow the
loops' own transient while VBP and VBPC leave their boost, reaching about
-44 and -50 mV, and the release itself adds only about 4 mV. Ending the hold
at 0.36 or 0.67 us leaves A and LP within 0.2 mV of each other 0.6 us after
release.

Fix
---

None built. A longer hold, with or without a skewed HOLD inverter, meets
the row at the crossing only by reading the same transient later, so it was
not taken (release kick crossing record in doc/attempts/). A hold that
clamps at 1.62 V, with gate drive for the NMOS half or a wider PMOS half,
is the fix, and the crossing stays in signoff/pending until it is drawn.
