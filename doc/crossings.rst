Crossings
=========

The signoff corners pair slow transistors with high passives, cold and low
supply (ss_cold), and fast ones with low passives, hot and high supply
(ff_hot). The crossings below take seven other combinations that the
specification's ranges allow, not every one: ss devices at 85 C and 1.98 V
with high passives is not among them, and fo fails low there, under
1.19 MHz. `make crossings` runs the shortest benches
(ac, ddcc_loop, startup, release and wake, whose last run is the tone-off
READY run) once at each, outside CI, with the configuration
signoff/crossings/wakebiquad.toml. The sections below give the newest run
first. The last, Schematic, before drawing, is the first run, made on
2026-12-25 on the schematic after the start-up pull-up of bias_ref was
changed (see the note on RUN held half-way). The ac figures of its first
case, including hp_peak, are from a second ac run at the same settings, made
after the hp_peak figure was added.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices, temperature, supply, passives
     - Command
   * - ss_m40c_1v98
     - ss, -40 C, 1.98 V, high
     - `signoff sim signoff/crossings/wakebiquad.toml ac ddcc_loop startup release wake --corner ss_cold --at vdd=1.98`
   * - ff_85c_1v62
     - ff, 85 C, 1.62 V, low
     - `... --corner ff_hot --at vdd=1.62`
   * - ff_m40c_1v62
     - ff, -40 C, 1.62 V, low
     - `... --corner ff_hot --at temp=-40 --at vdd=1.62`
   * - ff_m40c_1v98
     - ff, -40 C, 1.98 V, low
     - `... --corner ff_hot --at temp=-40`
   * - ss_85c_1v62
     - ss, 85 C, 1.62 V, high
     - `... --corner ss_cold --at temp=85`
   * - ss_low_rc
     - ss, 27 C, 1.8 V, low
     - `... --corner ss_low_rc`
   * - ff_high_rc
     - ff, 27 C, 1.8 V, high
     - `... --corner ff_high_rc`

Results with the conveyor for dynamic range
-------------------------------------------

`make crossings` was started at commit 048ad0d on 2026-12-25 (the cascode
bias change, the common-centroid redraw of ddcc, the ddcc_headroom points
at VCM plus and minus 0.175 V, and READY at 0.85 ICHK), beside the clean-clone
CI run of the same commit. It was stopped after two of the seven cases for
want of time, so the other five were not rerun on this design and their
last figures are those of the section below. Figures that miss a row are
marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_m40c_1v98
     - ff_85c_1v62
   * - fo (MHz)
     - 1.233
     - 1.986
   * - Q
     - 0.960
     - 0.986
   * - HP peak, 3 fo to 100 MHz (dB)
     - -0.05
     - 0.19
   * - Phase margin (deg)
     - 83.6
     - 75.6
   * - Least Vds - Vdsat at VCM plus and minus 0.175 V (mV)
     - 10.2
     - -40.3 *
   * - Reference current, .op and ramp (uA)
     - 8.12
     - 12.55
   * - Release kick (mV)
     - 2.4
     - 2.2
   * - READY after release (us)
     - 1.17
     - 0.75
   * - READY after the bias is within 5% (us)
     - 0.34
     - 0.49
   * - Later of READY and BP settled (us)
     - 1.60 *
     - 1.17

The headroom miss at ff, 85 C and 1.62 V belongs to the row that is open in
signoff/pending at the signoff corners (headroom and 300 mVpp THD record).
The wake figure at ss, -40 C and 1.98 V misses only the stretch row, as
before.

Results after the clamping hold, compensation and headroom changes
------------------------------------------------------------------

Three changes were made for the misses below, each in its record in
doc/attempts/: the z hold's PMOS half became a pfet_01v8_lvt so that the
hold clamps at 1.62 V (release kick crossing record), the Miller capacitor
went to 1.15 pF with 10 kOhm, with R4, C1 and C2 trimmed (HP peaking
crossing record), and the cascode bias diode became a pair device, with the
VBN devices at L = 0.9 um (DDCC headroom crossing record). The figures are
from `make crossings` at commit 4d539df on 2026-12-25 (54 minutes, partly
beside the signoff run of the same commit), on the drawn ddcc and
bias_dist. Figures that miss a row are marked with an asterisk, and the rows
judged at typical only are recorded without a mark.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_m40c_1v98
     - ff_85c_1v62
     - ff_m40c_1v62
     - ff_m40c_1v98
     - ss_85c_1v62
     - ss_low_rc
     - ff_high_rc
   * - fo, MHz (fo, 1.19 to 1.99)
     - 1.232
     - 1.982
     - 2.050 *
     - 2.035 *
     - 1.194
     - 2.029 *
     - 1.202
   * - Q (q, 0.85 to 1.2)
     - 0.961
     - 0.987
     - 0.960
     - 0.957
     - 0.992
     - 0.968
     - 0.990
   * - HP at 10 fo, dB (hp_pass, -1 to 1, judged at tt)
     - -1.50
     - -1.19
     - +1.37
     - +1.08
     - -1.86
     - +0.53
     - -1.59
   * - LP at 10 fo, dB (lp_stop, at most -30, judged at tt)
     - -31.4
     - -31.7
     - -28.0
     - -28.4
     - -34.0
     - -29.8
     - -33.3
   * - HP peak above 3 fo, dB (hp_peak, at most 2.3)
     - -0.41
     - -0.10
     - +1.38
     - +1.37
     - -1.06
     - +0.54
     - -1.16
   * - Follower phase margin, deg (ddcc_pm, at least 45)
     - 85.8
     - 77.9
     - 76.6
     - 78.0
     - 84.4
     - 78.7
     - 84.8
   * - Least Vds - Vdsat, mV (ddcc_headroom, at least 0)
     - 46.9
     - 5.7
     - 15.8
     - 53.4
     - 6.9
     - 4.2
     - 16.1
   * - IREF, uA (ref_op and ref_ramp, at least 3)
     - 8.12
     - 12.55
     - 9.29
     - 10.25
     - 9.60
     - 13.94
     - 7.61
   * - A and LP kick, mV (release_kick, at most 10)
     - 2.5
     - 2.2
     - 1.9
     - 3.1
     - 1.9
     - 1.6
     - 3.5
   * - READY, us (wake_ready, at most 2.5)
     - 1.25
     - 0.83
     - 0.92
     - 0.80
     - 1.30
     - 0.82
     - 1.26
   * - READY after bias settled, us (ready_after_bias, at least 0)
     - 0.46
     - 0.56
     - 0.36
     - 0.29
     - 0.61
     - 0.34
     - 0.52
   * - READY faults (ready_every_wake, none)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - BP settled, us (wake_bp, at most 2.5)
     - 1.60
     - 1.17
     - 1.16
     - 1.01
     - 1.78
     - 1.01
     - 1.77
   * - Later of the two, us (wake_fast, stretch, at most 1.5)
     - 1.60 *
     - 1.17
     - 1.16
     - 1.01
     - 1.78 *
     - 1.01
     - 1.77 *

PDB rose 0.36, 0.52, 0.36, 0.30, 0.57, 0.33 and 0.47 us after release, in
the order of the columns (release bench).

HP peaking, the conveyor's headroom and the release kick are now met at
every crossing, the last two with their least margins at ss_low_rc (4.2 mV)
and ff_high_rc (3.5 mV). fo still misses at the fast cold crossings and at
ss_low_rc, which the fo crossing record shows out of reach with fixed
passives. The stretch wake time got later wherever the hold now clamps
firmly: at 1.62 V, and at ff_high_rc, where the former switch let A move by
up to 48 mV during the hold. The filter there starts from rest at PDB, so
BP settles about 1.2 us after it (1.77 and 1.78 us with high passives). The
wake fast crossing record gives the analysis. Each miss stands in
signoff/pending with its figure.

Results after the headroom change
---------------------------------

The VBN unit at half density and Rq of 31.5 kOhm (see the note on tail and
pair headroom) changed the drawn conveyor and bias_dist, so every case was
run again. ddcc and bias_dist are simulated from their extracted layouts,
bias_ref and ready_det from their schematics. The figures are from `make
crossings` at commit c08540b on 2026-12-25 (about 40 minutes). Figures
that miss a row are marked with an asterisk, and the rows judged at typical
only are recorded without a mark.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_m40c_1v98
     - ff_85c_1v62
     - ff_m40c_1v62
     - ff_m40c_1v98
     - ss_85c_1v62
     - ss_low_rc
     - ff_high_rc
   * - fo, MHz (fo, 1.19 to 1.99)
     - 1.237
     - 1.982
     - 2.052 *
     - 2.039 *
     - 1.194
     - 2.029 *
     - 1.204
   * - Q (q, 0.85 to 1.2)
     - 0.962
     - 0.979
     - 0.956
     - 0.956
     - 0.983
     - 0.962
     - 0.984
   * - HP at 10 fo, dB (hp_pass, -1 to 1, judged at tt)
     - -0.94
     - +1.39
     - +3.04
     - +1.86
     - -0.58
     - +2.08
     - -0.60
   * - LP at 10 fo, dB (lp_stop, at most -30, judged at tt)
     - -32.9
     - -30.7
     - -27.9
     - -29.4
     - -34.4
     - -29.7
     - -34.3
   * - HP peak above 3 fo, dB (hp_peak, at most 2.3)
     - 2.56 *
     - 1.52
     - 3.89 *
     - 4.04 *
     - -0.01
     - 2.96 *
     - 0.56
   * - Follower phase margin, deg (ddcc_pm, at least 45)
     - 82.4
     - 76.1
     - 72.9
     - 74.1
     - 84.1
     - 75.2
     - 84.0
   * - Least Vds - Vdsat, mV (ddcc_headroom, at least 0)
     - 60.7
     - -40.9 *
     - -2.3 *
     - 45.7
     - -13.6 *
     - -0.8 *
     - 11.9
   * - IREF, uA (ref_op and ref_ramp, at least 3)
     - 8.12
     - 12.55
     - 9.29
     - 10.25
     - 9.60
     - 13.94
     - 7.61
   * - A and LP kick, mV (release_kick, at most 10)
     - 2.4
     - 5.0
     - 27.1 *
     - 3.4
     - 3.2
     - 4.4
     - 3.0
   * - READY, us (wake_ready, at most 2.5)
     - 1.26
     - 0.83
     - 0.92
     - 0.81
     - 1.31
     - 0.82
     - 1.27
   * - READY after bias settled, us (ready_after_bias, at least 0)
     - 0.46
     - 0.57
     - 0.36
     - 0.29
     - 0.61
     - 0.34
     - 0.52
   * - READY faults (ready_every_wake, none)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - BP settled, us (wake_bp, at most 2.5)
     - 1.60
     - 1.01
     - 1.00
     - 1.01
     - 1.61
     - 1.01
     - 1.61
   * - Later of the two, us (wake_fast, stretch, at most 1.5)
     - 1.60 *
     - 1.01
     - 1.00
     - 1.01
     - 1.61 *
     - 1.01
     - 1.61 *

The headroom change raised the least Vds - Vdsat at every crossing (from
-53.8 to -40.9 mV at ff, 85 C, 1.62 V, and from -26.9 to -13.6 mV at ss,
85 C, 1.62 V) but does not bring the crossings at 1.62 V with low resistors
inside the row. The DDCC headroom crossing record in doc/attempts/ brings the
three crossings at 1.62 V inside it on the drawn core, in ddcc_loop runs at
each case. The other misses are those of the drawn core before it,
with figures within a few percent: fo at the fast cold crossings and at
ss_low_rc, HP peaking at the fast cold crossings, at ss_low_rc and at ss,
-40 C, 1.98 V, the release kick at ff, -40 C, 1.62 V, and the stretch wake
time with high passives. The causes are given under the drawn core below.
Each miss is listed in signoff/pending with its figure. READY rises after
every release in every case.

Drawn core, before the headroom change
--------------------------------------

ddcc and bias_dist are simulated from their extracted layouts, bias_ref and
ready_det from their schematics. The figures are from `make crossings` on
2026-12-25 (49.7 minutes), except the ac figures (fo to hp_peak), which are
from the ac bench alone at the same settings after C1 and C2 were trimmed
from 68.4 to 68.2 um squares to bring ss_85c_1v62 back inside the fo
window. That trim moved fo by about 0.5% and no other bench's figure by
more than its rounding here. Figures that miss a row are marked with an
asterisk. The specification judges the LP and HP pass and stop gains and
the BP peak at typical only, so they are recorded here without a mark.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_m40c_1v98
     - ff_85c_1v62
     - ff_m40c_1v62
     - ff_m40c_1v98
     - ss_85c_1v62
     - ss_low_rc
     - ff_high_rc
   * - fo, MHz (fo, 1.19 to 1.99)
     - 1.238
     - 1.986
     - 2.055 *
     - 2.041 *
     - 1.196
     - 2.030 *
     - 1.205
   * - Q (q, 0.85 to 1.2)
     - 0.962
     - 0.983
     - 0.957
     - 0.955
     - 0.986
     - 0.962
     - 0.985
   * - BP peak, dB (bp_peak, -1 to 1, judged at tt)
     - -0.86
     - -0.36
     - -0.73
     - -0.84
     - -0.50
     - -0.70
     - -0.56
   * - LP at fo/10, dB (lp_pass, -1 to 1, judged at tt)
     - -0.10
     - -0.18
     - -0.15
     - -0.14
     - -0.12
     - -0.15
     - -0.10
   * - LP at 10 fo, dB (lp_stop, at most -30, judged at tt)
     - -33.1
     - -30.6
     - -28.1
     - -29.6
     - -34.6
     - -29.5
     - -34.5
   * - HP at 10 fo, dB (hp_pass, -1 to 1, judged at tt)
     - -1.03
     - +1.12
     - +2.98
     - +1.77
     - -0.73
     - +1.96
     - -0.70
   * - HP at fo/10, dB (hp_stop, at most -30, judged at tt)
     - -54.8
     - -49.1
     - -49.7
     - -49.9
     - -51.0
     - -49.6
     - -54.0
   * - HP peak above 3 fo, dB (hp_peak, at most 2.3)
     - 2.65 *
     - 1.29
     - 3.82 *
     - 4.09 *
     - -0.21
     - 2.82 *
     - 0.51
   * - Follower phase margin, deg (ddcc_pm, at least 45)
     - 82.8
     - 76.2
     - 73.3
     - 74.4
     - 84.3
     - 75.3
     - 84.4
   * - Follower unity-gain frequency, MHz
     - 14.9
     - 12.0
     - 15.8
     - 18.1
     - 9.5
     - 16.2
     - 10.6
   * - Pair gain kept at 150 mV
     - 0.72
     - 0.94
     - 0.79
     - 0.78
     - 0.90
     - 0.88
     - 0.81
   * - Least Vds - Vdsat, mV (ddcc_headroom, at least 0)
     - 47.7
     - -53.8 *
     - -14.7 *
     - 28.7
     - -26.9 *
     - -29.9 *
     - 5.9
   * - IREF, uA (ref_op and ref_ramp, at least 3)
     - 8.12
     - 12.55
     - 9.29
     - 10.25
     - 9.60
     - 13.94
     - 7.61
   * - RUN after release, ns
     - 10.0
     - 11.5
     - 11.9
     - 8.1
     - 14.6
     - 14.4
     - 11.1
   * - z hold ends, us
     - 0.47
     - 0.36
     - 0.35
     - 0.30
     - 0.56
     - 0.32
     - 0.52
   * - A and LP kick, mV (release_kick, at most 10)
     - 2.5
     - 5.2
     - 25.9 *
     - 3.4
     - 2.9
     - 2.9
     - 3.3
   * - READY, us (wake_ready, at most 2.5)
     - 1.22
     - 0.80
     - 0.89
     - 0.78
     - 1.26
     - 0.79
     - 1.23
   * - READY after bias settled, us (ready_after_bias, at least 0)
     - 0.45
     - 0.55
     - 0.36
     - 0.28
     - 0.60
     - 0.33
     - 0.51
   * - READY faults (ready_every_wake, none)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - BP settled, us (wake_bp, at most 2.5)
     - 1.60
     - 1.02
     - 1.00
     - 1.01
     - 1.61
     - 1.01
     - 1.62
   * - Later of the two, us (wake_fast, stretch, at most 1.5)
     - 1.60 *
     - 1.02
     - 1.00
     - 1.01
     - 1.61 *
     - 1.01
     - 1.62 *

Misses on the drawn core
------------------------

The misses of the drawn core before the headroom change, with their causes.

- fo at ff, -40 C (2.055 MHz at 1.62 V, 2.041 MHz at 1.98 V) and at
  ss_low_rc (2.030 MHz). The low passive corner puts fo over 1.99 MHz below
  roughly 60 to 80 C, because res_high_po rises with temperature and the
  MIM has no temperature coefficient. The high passive corner at 85 C sits
  0.5% above the lower limit (ss_85c_1v62, 1.196 MHz), so the typical fo
  cannot move down without that case failing instead. The spread of 1.72
  exceeds the window's 1.67. The switched resistor bank is the fix.
- hp_peak at ff, -40 C (3.82 and 4.09 dB), at ss_low_rc (2.82 dB) and at
  ss, -40 C, 1.98 V (2.65 dB). The peak is the follower's coupling back into
  node D (see the notes on follower peaking inside the filter and on HP
  peaking on the drawn conveyor). Fast cold devices raise the follower's
  unity-gain frequency, closer to that resonance, and the drawn conveyor's
  track coupling adds to it. The same effect gives HP up to +2.98 dB at
  10 fo and LP down to -28.1 dB at 10 fo there. A layout with quiet tracks
  between out, mir and X is the planned fix.
- ddcc_headroom at ff, 85 C, 1.62 V (-53.8 mV), ff, -40 C, 1.62 V
  (-14.7 mV), ss, 85 C, 1.62 V (-26.9 mV) and ss_low_rc (-29.9 mV). At the
  first three the pair device with the larger current sits below its Vdsat
  at the bench's differential point (y1 at VCM + 0.1 V), and at ss_low_rc
  the second tail loses its Vds with y3 at VCM - 0.1 V. At 1.62 V the
  pair's Vds, which is I Rq from the cascode replica, shrinks with the low
  resistor corner, and the replica's pfet_01v8_lvt source loses part of its
  current. The pair's W/L of 2 is held by the linearity at ss_cold, so a
  wider pair is not free. The filter rows at these crossings are met.
- release_kick at ff, -40 C and 1.62 V (25.9 mV). IREF is 9.3 uA there, so
  the bias lines settle slowly, while the low passives shorten the z hold
  to 0.35 us. The hold ends before the lines are within 2% (the case K4 of
  the design review), and part of the kick returns. BP still settles in
  1.00 us there.
- wake_fast, a stretch row, at ss, -40 C, 1.98 V (1.60 us), ss, 85 C,
  1.62 V (1.61 us) and ff_high_rc (1.62 us). All have high passives, so fo
  is near its lowest and the filter's own settling sets the time. The
  wake_bp row (2.5 us) is met with 0.9 us to spare.

Every other figure meets its row, and READY rises after every release in
every case.

Schematic, before drawing
-------------------------

The same run on the schematic of every block, after the start-up pull-up of
bias_ref and the VBPC replica were changed (see the notes on RUN held
half-way and on mirror cascode headroom), with the compensation of 0.75 pF
and 10 kOhm, R4 of 10.8 kOhm and C1 and C2 of 69.3 um. The fast cold
crossing and ss_low_rc missed fo (2.062 and 2.034 MHz) and hp_peak (3.64
and 2.65 dB), four crossings at 1.62 V missed ddcc_headroom (-12.7 to
-52.0 mV), ff, -40 C, 1.62 V missed release_kick (14.2 mV), and two cases
with high passives missed the stretch wake time.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_m40c_1v98
     - ff_85c_1v62
     - ff_m40c_1v62
     - ff_m40c_1v98
     - ss_85c_1v62
     - ss_low_rc
     - ff_high_rc
   * - fo, MHz (fo, 1.19 to 1.99)
     - 1.238
     - 1.983
     - 2.062 *
     - 2.051 *
     - 1.192
     - 2.034 *
     - 1.204
   * - Q (q, 0.85 to 1.2)
     - 0.972
     - 0.989
     - 0.973
     - 0.973
     - 0.987
     - 0.975
     - 0.991
   * - BP peak, dB (bp_peak, -1 to 1)
     - -0.74
     - -0.32
     - -0.60
     - -0.67
     - -0.46
     - -0.59
     - -0.46
   * - LP at fo/10, dB (lp_pass, -1 to 1)
     - -0.11
     - -0.19
     - -0.16
     - -0.15
     - -0.13
     - -0.16
     - -0.11
   * - LP at 10 fo, dB (lp_stop, at most -30)
     - -35.2
     - -33.7
     - -32.9
     - -34.0
     - -36.6
     - -33.6
     - -36.8
   * - HP at 10 fo, dB (hp_pass, -1 to 1, judged at tt)
     - -1.01
     - +1.39
     - +1.64
     - +0.70
     - -0.67
     - +0.92
     - -0.71
   * - HP at fo/10, dB (hp_stop, at most -30)
     - -54.8
     - -49.3
     - -50.2
     - -50.5
     - -50.8
     - -50.1
     - -53.6
   * - HP peak above 3 fo, dB (hp_peak, at most 2.3)
     - 1.29
     - 1.46
     - 3.64 *
     - 3.52 *
     - -0.35
     - 2.65 *
     - -0.22
   * - Follower phase margin, deg (ddcc_pm, at least 45)
     - 79.3
     - 70.8
     - 68.5
     - 70.2
     - 78.3
     - 70.4
     - 78.8
   * - Follower unity-gain frequency, MHz
     - 16.9
     - 14.9
     - 19.3
     - 21.8
     - 11.4
     - 19.9
     - 12.4
   * - Pair gain kept at 150 mV
     - 0.73
     - 0.92
     - 0.77
     - 0.77
     - 0.90
     - 0.88
     - 0.81
   * - Least Vds - Vdsat, mV (ddcc_headroom, at least 0)
     - 45.6
     - -52.0 *
     - -12.7 *
     - 30.7
     - -29.0 *
     - -30.0 *
     - 7.9
   * - IREF, uA (ref_op and ref_ramp, at least 3)
     - 8.12
     - 12.55
     - 9.29
     - 10.25
     - 9.60
     - 13.94
     - 7.61
   * - RUN after release, ns
     - 10.0
     - 11.5
     - 11.9
     - 8.1
     - 14.6
     - 14.4
     - 11.1
   * - z hold ends, us
     - 0.41
     - 0.30
     - 0.29
     - 0.26
     - 0.49
     - 0.27
     - 0.46
   * - A and LP kick, mV (release_kick, at most 10)
     - 1.7
     - 5.6
     - 14.2 *
     - 2.6
     - 3.9
     - 4.7
     - 3.7
   * - READY, us (wake_ready, at most 2.5)
     - 1.16
     - 0.75
     - 0.83
     - 0.73
     - 1.21
     - 0.74
     - 1.17
   * - READY after bias settled, us (ready_after_bias, at least 0)
     - 0.45
     - 0.39
     - 0.35
     - 0.28
     - 0.59
     - 0.32
     - 0.50
   * - READY faults (ready_every_wake, none)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - BP settled, us (wake_bp, at most 2.5)
     - 1.60
     - 1.01
     - 0.85
     - 1.00
     - 1.45
     - 1.00
     - 1.61
   * - Later of the two, us (wake_fast, stretch, at most 1.5)
     - 1.60 *
     - 1.01
     - 0.85
     - 1.00
     - 1.45
     - 1.00
     - 1.61 *

