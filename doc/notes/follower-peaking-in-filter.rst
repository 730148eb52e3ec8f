Follower peaking inside the filter
==================================

With the changed conveyor and a 0.4 pF Miller capacitor with 12 kOhm, the
ddcc_loop bench gave 57 degrees at tt, yet the ac bench showed HP peaking by
7.7 dB at 30 MHz.

Cause
-----

ddcc_loop drives y from a low impedance. In the filter, y3 of the first
conveyor is node D, which sits at 10 kOhm, and the moving tail of the second
pair couples the follower's output back into D through the pair's Cgs. That
path adds a second loop that the single-conveyor bench does not see.

Fix
---

The Miller capacitor is 0.75 pF with 10 kOhm. The ac bench now gives an HP
peak of 0.89, 1.36 and 1.40 dB between 3 fo and 100 MHz at tt, ss_cold and
ff_hot, near 24 MHz (`signoff run signoff/wakebiquad.toml`, 2026-12-25). The larger capacitor draws more x-node current into z,
which lowered Q, so R4 went up to 10.8 kOhm. Because the loop bench alone
misses this, the project row hp_peak now bounds the HP gain between 3 fo and
100 MHz at 2.3 dB, the closed-loop peak of a loop with the 45 degrees that
ddcc_pm asks for, at every corner.

On the drawn conveyor the track coupling between out, mir and X brought the
peaking back, and the compensation went to 0.88 pF with 13 kOhm (see the note
on HP peaking on the drawn conveyor).

It is now 1.15 pF with 10 kOhm, for the fast cold crossings (HP peaking
crossing record in doc/attempts/).
