Follower phase margin with a light Miller capacitor
===================================================

The x follower drives 10 kOhm and the next stage, so its output stage has a
gain of only about 8 and the Miller capacitor splits the poles weakly. With
80 uA tails, W/L of 14/5 pairs, a 96 um mirror and 0.24 pF with 6 kOhm, the
ddcc_loop bench at tt gave 22 degrees at 57 MHz. A larger capacitor restores
the margin but pulls fo down by the same capacitance.

Cause
-----

By hand estimate, three effects stack up: the first-stage output carries 120 um2 of driver gate,
the mirror node adds a doublet near 100 MHz, and the pair's transconductance
sets a unity-gain frequency close to the output pole.

Fix
---

Sweeps of the ddcc_loop bench at tt over tail units, pair width, mirror
length, Rc and the Miller capacitor settled on four-unit tails, W/L of 10/5
pairs, a 48 um mirror at L = 1 um, 12 kOhm and 0.29 pF. The bench gives 59
degrees at 47 MHz at tt. A 0.5 um mirror gave more margin but cost the loop
gain (see the note on fo).

Later
-----

The changed conveyor for LP offset uses 0.75 pF with 10 kOhm, set by the
peaking that the follower showed inside the filter (see the note on follower
peaking inside the filter). ddcc_loop gives 75.5 degrees at 15.4 MHz at tt.
