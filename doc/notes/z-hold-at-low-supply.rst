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

The PMOS half of the z switch (XMZP) is now a pfet_01v8_lvt of the same
16/0.5 size. It clamps z at 1.62 V, and the kick at the crossing is 2.1 mV
on the drawn core. A wider standard PMOS (64/0.5) changed nothing in a
hand run, and a longer hold only read the same transient later (release
kick crossing record in doc/attempts/). The clamp now also acts at ss_cold,
so BP settles there at 1.75 us against 1.46 us before, over the stretch
wake figure and inside the 2.5 us limit.
