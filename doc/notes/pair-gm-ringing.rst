Filter ringing with more pair gm
================================

Input pairs at W/L 8 and 40 uA a device, about 2.8 times the gm, lowered the
model's BP noise to 106 to 133 uVrms, but BP THD at 200 mVpp rose to 3.2%
at ss_cold and 2.1% at tt, with spectral lines at 19 to 25 MHz, and a run at
W/L 4 and 40 uA peaked HP by 9.4 to 11.6 dB (thd and ac benches with
`--schematic`, 2026-12-25).

Cause
-----

With the same Miller capacitor the follower's unity-gain frequency rose from
11 to 22 MHz. ddcc_loop still gave 54 to 58 degrees, but inside the filter
y3 of the first conveyor is node D at 10 kOhm, and the second pair's moving
tail couples x back into D through its Cgs, so the loop through D lost its
damping (see the note on follower peaking inside the filter).

Fix
---

None that keeps the gain. A larger Miller capacitor holds the unity-gain
frequency down, but z copies its current, which damped Q to 0.77 and cut
HP at 10 fo by 3 to 5 dB. The pairs stay at W/L 2 and 20 uA, and the noise
record in doc/attempts/ gives the attempts and the analysis.
