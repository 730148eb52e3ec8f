HP peaking at the fast cold crossing
====================================

Each conveyor's x follower is compensated by a Miller MIM in series with
Rc, from out to X. The project row hp_peak bounds the HP gain between 3 fo
and 100 MHz at 2.3 dB. On the drawn core it is met at tt, ss_cold and
ff_hot, but it is missed at four crossings of the corners, worst at ff
devices, -40 C, 1.98 V and low passives. The figures come from the signoff
commands listed with them, run from the top of the tree one bench and one
corner at a time with `--out` to a scratch folder, except where hand runs
are named. Drawn means ddcc and bias_dist from their extracted layouts, with
bias_ref and ready_det from their schematics.

Starting point
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - Netlists
     - fo, MHz
     - Q
     - HP at 10 fo, dB
     - LP at 10 fo, dB
     - hp_peak_db
     - Peak at, MHz
   * - ff, -40 C, 1.98 V, low passives
     - drawn
     - 2.039
     - 0.956
     - +1.86
     - -29.4
     - 4.04
     - 27
   * - ff, -40 C, 1.98 V, low passives
     - schematic
     - 2.096
     - 0.995
     - -0.87
     - -36.0
     - 1.97
     - 40
   * - ff, -40 C, 1.62 V, low passives
     - drawn
     - 2.052
     - 0.956
     - +3.04
     - -27.9
     - 3.89
     - 24
   * - tt
     - drawn
     - 1.535
     - 0.975
     - +0.35
     - -32.7
     - 1.49
     - 22
   * - ss_cold
     - drawn
     - 1.243
     - 0.964
     - -0.39
     - -32.5
     - 2.13
     - 21
   * - ff_hot
     - drawn
     - 1.956
     - 0.981
     - +1.60
     - -31.2
     - 1.74
     - 22

The follower loop on its own is well damped at the crossing. ddcc_loop
gives 74.1 deg at a unity-gain frequency of 18.1 MHz on the drawn conveyor
and 85.6 deg at 21.5 MHz on the schematic. At the signoff corners the drawn
conveyor has 80.3, 81.1 and 77.1 deg at 13.0, 12.8 and 13.8 MHz (tt,
ss_cold, ff_hot).

Commands::

  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40 --schematic
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at temp=-40
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at temp=-40 --schematic
  signoff sim signoff/wakebiquad.toml ac --corner tt
  signoff sim signoff/wakebiquad.toml ac --corner ss_cold
  signoff sim signoff/wakebiquad.toml ac --corner ff_hot
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot

Analysis
--------

The peak lies at 27 MHz, above the follower's unity-gain frequency, so it
belongs to the second loop through node D (see the note on follower peaking
inside the filter) and not to the follower alone. Fast devices at -40 C
give the pairs their highest gm, and the low capacitor corner takes 11%
off the Miller MIM, so the follower's unity-gain frequency rises from about
13 MHz at the corners to 18 MHz. The capacitance at out and mir is mostly
wiring (136 and 122 fF in the extraction, against the schematic's estimates
of 15 and 5 fF) and does not fall with the capacitor corner, so the poles
it sets lie closest to the crossover at this case. The phase taken there
removes the damping of the loop through D. The schematic at the same
crossing meets the row with 1.97 dB, and the hand runs below show that
the extracted capacitance accounts for nearly all of the difference.

The crossing's ac deck, as written by signoff for the drawn core, was rerun
by hand with ngspice, with the extracted ddcc netlist edited and R4 changed
in the deck where named. The same was done with the tt deck. The figures in
this section come from those runs.

.. list-table::
   :header-rows: 1

   * - Change to the extracted ddcc
     - hp_peak_db at the crossing
   * - none
     - 4.04
   * - couplings mir-out, X-out, X-Z, X-mir and mir-pc2 moved to VSS
     - 3.81
   * - the same five couplings removed
     - 2.73
   * - every capacitor on out removed
     - 3.17
   * - every capacitor on mir removed
     - 2.82
   * - every capacitor on X removed
     - 2.80
   * - every capacitor removed
     - 2.07

A coupling that becomes a capacitance to ground gains little, so what
counts is the total capacitance on out, mir and X. A grounded track between
the nets would at best give the second line, and spacing removes only part
of the coupling. Even with the five couplings gone the crossing stays at
2.73 dB, so quieter tracks cannot meet the row alone and the compensation
has to do the rest.

The Miller MIM is the strong lever. At 23, 24 and 25 um squares the
crossing gives 2.45, 1.82 (with R4 at L = 49.5 um for Q) and 1.27 dB. With
the MIM at 21 um, Rc at L = 45 and 70 um (10.6 and 16.4 kOhm) gives 4.34
and 5.25 dB, so 13 kOhm is near the best Rc for that MIM. A capacitor from
D to VSS also damps the loop (2.46 dB with 0.5 pF), but it raises fo at the
crossing from 2.039 to 2.084 MHz, where fo already misses its row, so it
was not pursued.

A larger MIM costs HP gain at 10 fo at tt, which the specification bounds
at -1 dB. The same peaking that sets hp_peak at the crossing lifts HP at
15 MHz at tt, so the two figures move together. The hand runs below map the
trade, each at the crossing and at tt.

.. list-table::
   :header-rows: 1

   * - Layout
     - MIM, um
     - Rc, um of L
     - HP at 10 fo at tt, dB
     - hp_peak_db at the crossing
   * - drawn
     - 21
     - 55.24
     - +0.35
     - 4.04
   * - drawn
     - 23.5
     - 55.24
     - -0.79
     - 2.12
   * - drawn
     - 23.7
     - 55.24
     - -0.87
     - 2.00
   * - drawn
     - 23.5
     - 60
     - -0.88
     - 2.56
   * - drawn
     - 23.5
     - 50
     - -0.61
     - 1.91
   * - drawn
     - 23.5
     - 45
     - -0.34
     - 2.00
   * - drawn
     - 23.5
     - 40
     - +0.05
     - 2.40
   * - drawn
     - 24
     - 45
     - -0.62
     - 1.61
   * - drawn
     - 24
     - 42
     - -0.42
     - 1.79
   * - drawn
     - 25
     - 45
     - -1.14
     - 0.90
   * - attempt 1
     - 21
     - 55.24
     - -0.25
     - 3.41
   * - attempt 1
     - 23
     - 55.24
     - -1.10
     - 1.96

R4 was set with the MIM (L = 48.7 to 50 um) to hold Q. A smaller Rc than
13 kOhm pays off once the MIM is larger. The quiet tracks of attempt 1 move
along the same trade and not off it, since they lower the peaking at tt as
well.

Attempt 1: quiet tracks
-----------------------

The channel of layout/ddcc.tcl gets two empty tracks between each pair of
pc2, mir, out, X and Z in the lower half, and between X, mir and out in the
upper half. The channel grows by twelve tracks (7.7 um). With one empty
track instead of two, the crossing gave 3.57 dB.

.. list-table::
   :header-rows: 1

   * - Extracted, fF
     - Starting point
     - Attempt 1
   * - out, total
     - 136
     - 106
   * - mir, total
     - 122
     - 90
   * - X, total
     - 190
     - 158
   * - mir to out
     - 35.9
     - 16.3
   * - X to out
     - 30.8
     - 13.5
   * - X to Z
     - 25.1
     - 11.0
   * - mir to pc2
     - 20.9
     - 10.4
   * - X to mir
     - 15.9
     - 6.7

.. list-table::
   :header-rows: 1

   * - Case
     - fo, MHz
     - Q
     - BP peak, dB
     - HP at 10 fo, dB
     - LP at 10 fo, dB
     - hp_peak_db
   * - ff, -40 C, 1.98 V, low passives
     - 2.048
     - 0.964
     - -0.79
     - +1.01
     - -31.2
     - 3.41 *
   * - ff, -40 C, 1.62 V, low passives
     - 2.060
     - 0.965
     - -0.70
     - +2.02
     - -30.0
     - 3.23 *
   * - tt
     - 1.541
     - 0.983
     - -0.59
     - -0.25
     - -34.1
     - 1.02
   * - ss_cold
     - 1.247
     - 0.971
     - -0.75
     - -0.81
     - -33.5
     - 1.78
   * - ff_hot
     - 1.963
     - 0.991
     - -0.45
     - +0.84
     - -33.1
     - 1.14

Commands, with attempt 1 applied and `make layout`::

  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/wakebiquad.toml ac --corner tt
  signoff sim signoff/wakebiquad.toml ac --corner ss_cold
  signoff sim signoff/wakebiquad.toml ac --corner ff_hot

Outcome. The couplings fall by half and the node totals by a quarter, but
the crossing stays at 3.41 dB against 2.3, as the analysis predicted. DRC
and LVS were not run for this layout.

Attempt 2: larger Miller MIM
----------------------------

On the unchanged layout, the Miller MIM goes from 21 to 24 um square
(0.88 to 1.15 pF) in spice/ddcc.spice and layout/ddcc.tcl, with Rc kept at
13 kOhm. The larger capacitor copies more x-node current into z, which
lowers Q and fo, so R4 goes from 11.3 to 11.7 kOhm (L = 49.5 um) and C1
and C2 from 68.2 to 67.9 um squares in spice/biquad.spice.

.. list-table::
   :header-rows: 1

   * - Case
     - fo, MHz
     - Q
     - BP peak, dB
     - HP at 10 fo, dB
     - LP at 10 fo, dB
     - hp_peak_db
   * - ff, -40 C, 1.98 V, low passives
     - 2.035
     - 0.955
     - -0.90
     - +0.47
     - -30.6
     - 1.79
   * - tt
     - 1.533
     - 0.980
     - -0.67
     - -1.01 *
     - -33.8
     - -0.28
   * - ss_cold
     - 1.239
     - 0.962
     - -0.88
     - -1.40
     - -33.0
     - 0.57
   * - ff_hot
     - 1.957
     - 0.994
     - -0.48
     - -0.36
     - -33.2
     - -0.34

Commands, with attempt 2 applied and `make layout`::

  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40
  signoff sim signoff/wakebiquad.toml ac --corner tt
  signoff sim signoff/wakebiquad.toml ac --corner ss_cold
  signoff sim signoff/wakebiquad.toml ac --corner ff_hot
  signoff sim signoff/wakebiquad.toml release --corner ss_cold
  signoff sim signoff/wakebiquad.toml release --corner ss_cold --schematic

Outcome. The crossing meets hp_peak with 1.79 dB, but HP at 10 fo at tt
falls to -1.01 dB and misses hp_pass, so the attempt fails. The release
bench, run after attempt 3, also misses release_kick at ss_cold with
10.7 mV on the drawn core (12.7 mV on the schematic).

Attempt 3: larger Miller MIM with a smaller Rc
----------------------------------------------

Attempt 2 with Rc at 10 kOhm (L = 42.0 um) in place of 13 kOhm. In the
layout the two segments of the XRC snake are 20.86 um, which Magic extracts
as L = 41.99 um. R4, C1 and C2 are those of attempt 2.

.. list-table::
   :header-rows: 1

   * - Case
     - fo, MHz
     - Q
     - BP peak, dB
     - HP at 10 fo, dB
     - LP at 10 fo, dB
     - hp_peak_db
   * - ff, -40 C, 1.98 V, low passives
     - 2.035
     - 0.955
     - -0.87
     - +1.46
     - -27.7
     - 1.74
   * - ff, -40 C, 1.62 V, low passives
     - 2.050
     - 0.957
     - -0.75
     - +1.80
     - -27.1
     - 1.83
   * - ss, 27 C, 1.8 V, low passives
     - 2.028
     - 0.966
     - -0.71
     - +0.92
     - -29.0
     - 0.93
   * - ss, -40 C, 1.98 V, high passives
     - 1.232
     - 0.960
     - -0.93
     - -1.37
     - -31.1
     - -0.21
   * - ff, 85 C, 1.62 V, low passives
     - 1.988
     - 0.992
     - -0.31
     - -1.47
     - -31.5
     - 0.15
   * - ss, 85 C, 1.62 V, high passives
     - 1.194
     - 0.990
     - -0.51
     - -1.60
     - -33.5
     - -1.01
   * - ff, 27 C, 1.8 V, high passives
     - 1.202
     - 0.989
     - -0.57
     - -1.36
     - -32.9
     - -1.13
   * - tt
     - 1.533
     - 0.979
     - -0.63
     - -0.45
     - -31.4
     - -0.43
   * - ss_cold
     - 1.239
     - 0.963
     - -0.84
     - -0.82
     - -30.7
     - -0.23
   * - ff_hot
     - 1.959
     - 0.990
     - -0.44
     - -0.30
     - -31.1
     - 0.10

HP at 10 fo, LP at 10 fo and the BP peak are judged at tt only. fo at the
fast cold crossings and at ss with low passives still misses its row, by
the same margin as before (see the fo crossing record).

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - tt
     - ss_cold
     - ff_hot
   * - pm_deg (ddcc_pm, at least 45)
     - 81.2 (80.3)
     - 82.7 (81.1)
     - 78.6 (77.1)
   * - Follower unity-gain frequency, MHz
     - 9.7 (13.0)
     - 9.3 (12.8)
     - 10.6 (13.8)
   * - gain150_ratio (at least 0.7)
     - 0.854 (0.851)
     - 0.704 (0.701)
     - 0.910 (0.907)
   * - vds_margin_mv (ddcc_headroom, at least 0)
     - 23.2 (23.2)
     - 9.9 (9.9)
     - 14.6 (14.6)
   * - bp_thd_pct (thd, at most 1)
     - 0.44 (0.43)
     - 0.59 (0.53)
     - 0.66 (0.68)
   * - BP settled, us (wake_bp, at most 2.5)
     - 1.22 (1.22)
     - 1.46 (1.46)
     - 1.17 (1.17)
   * - READY, us (wake_ready, at most 2.5)
     - 1.03 (1.03)
     - 1.46 (1.46)
     - 0.75 (0.75)
   * - READY after bias, us (ready_after_bias, at least 0)
     - 0.42 (0.42)
     - 0.60 (0.60)
     - 0.48 (0.48)
   * - kick_mv (release_kick, at most 10)
     - 5.1 (3.5)
     - 11.2 * (8.0)
     - 4.9 (5.2)

The figures in brackets are the starting point. Those of ddcc_loop and the
release kick at ss_cold come from the same commands on the unchanged tree.
THD and the wake figures are from the signoff run at c08540b quoted in the
README, and the release kick at tt and ff_hot from the release kick
crossing record. ready_faults was 0 in every wake run. On the schematic the release kick at ss_cold is 10.6 mV, against
6.2 mV on the unchanged tree.

`signoff run signoff/ddcc.toml` ends SIGNOFF PASS with DRC, LVS and the
planted riser-via fault caught, and pm_drawn at 78.2 to 82.1 deg (73.9 to
78.4 deg from the same command on the unchanged tree). The cell is 285.6 x 76.1 um, against
285.6 x 80.5 um, because the shorter XRC snake no longer sets the height
of the PMOS row. For this attempt the planted fault
tests/faults/ddcc_comp_cap.patch was changed to replace 24 um by 15 um, and
with it applied the ac bench gives 12.89 dB at ff_hot, so hp_peak still
catches it.

On the schematic the crossing gives -1.04 dB. The schematic misses HP at
10 fo at tt (-2.51 dB, against -1.68 dB at the starting point) and fo at
ff_hot (2.008 MHz, against 2.006 MHz), as it did before, since the
compensation is sized on the extracted conveyor that is signed off.

Commands, with attempt 3 applied and `make layout`::

  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ss_low_rc
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ss_cold --at vdd=1.98
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at vdd=1.62
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ss_cold --at temp=85
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_high_rc
  signoff sim signoff/wakebiquad.toml ac --corner tt
  signoff sim signoff/wakebiquad.toml ac --corner ss_cold
  signoff sim signoff/wakebiquad.toml ac --corner ff_hot
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot
  signoff sim signoff/wakebiquad.toml thd --corner tt
  signoff sim signoff/wakebiquad.toml thd --corner ss_cold
  signoff sim signoff/wakebiquad.toml thd --corner ff_hot
  signoff sim signoff/wakebiquad.toml wake --corner tt
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold
  signoff sim signoff/wakebiquad.toml wake --corner ff_hot
  signoff sim signoff/wakebiquad.toml release --corner tt
  signoff sim signoff/wakebiquad.toml release --corner ss_cold
  signoff sim signoff/wakebiquad.toml release --corner ff_hot
  signoff sim signoff/wakebiquad.toml release --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml model --corner tt
  signoff run signoff/ddcc.toml
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40 --schematic
  signoff sim signoff/wakebiquad.toml ac --corner tt --schematic
  signoff sim signoff/wakebiquad.toml ac --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml ac --corner ff_hot --schematic

The fault check was an ac run at ff_hot after `git apply` of the patch and
`make -B build/layout/ddcc.gds`, reverted afterwards. The model bench gives
model_fo of 0.96% at tt (1.06% in the signoff run at c08540b).

Outcome. hp_peak is met at every crossing, with 1.74 dB at the worst one,
and every ac, ddcc_loop, thd and wake row at tt, ss_cold and ff_hot is met.
The release kick at ss_cold rises from 8.0 to 11.2 mV and misses
release_kick, so the attempt fails.

Release kick against the Miller MIM
-----------------------------------

At ss_cold the supply is 1.62 V, where the NMOS half of the z hold is off
and the PMOS half alone holds z at a few kOhm (see the note on the z hold
at low supply). The kick grows with the MIM. The likely path is the Miller
capacitor's current while the bias lines come up and out moves, which z
copies and which reaches A and LP through that weak hold. The node
waveforms were not probed to confirm it.
The release deck of attempt 3 at ss_cold and the two ac decks were rerun by
hand with ngspice, with the MIM, Rc and R4 edited as below, to find whether
any size meets both rows.

.. list-table::
   :header-rows: 1

   * - MIM, um
     - Rc, um of L
     - R4, um of L
     - kick_mv at ss_cold
     - hp_peak_db at the crossing
     - HP at 10 fo at tt, dB
   * - 21
     - 55.24
     - 47.9
     - 8.0
     - 4.04
     - +0.35
   * - 22.5
     - 50
     - 48.3
     - 9.4
     - 2.69
     - -0.10
   * - 23
     - 47
     - 48.7
     - 10.1
     - 2.33
     - -0.19
   * - 23
     - 50
     - 48.7
     -
     - 2.29
     -
   * - 24
     - 55.24
     - 49.5
     - 10.7
     - 1.79
     - -1.01
   * - 24
     - 42
     - 49.5
     - 11.2
     - 1.74
     - -0.45

The first and the last two lines are signoff runs (starting point, attempts
2 and 3), the others hand runs. The MIM at which the kick reaches 10 mV,
about 23 um, leaves the crossing at 2.3 dB, so no size of the compensation
meets both rows with any margin.

Attempt 3 with the clamping hold
--------------------------------

The z hold that clamps at 1.62 V was then built (attempt 3 of the release
kick crossing record, a pfet_01v8_lvt PMOS half in the z switch), and
attempt 3 above was applied on top of it, with the planted fault's patch
rewritten for the 24 um MIM.

.. list-table::
   :header-rows: 1

   * - Case
     - Hold, us
     - kick_mv
     - hp_peak, dB
     - fo, MHz
   * - ss_cold
     - 0.57
     - 2.1
     -
     -
   * - tt
     - 0.42
     - 1.8
     -
     -
   * - ff_hot
     - 0.34
     - 4.8
     -
     -
   * - ff, -40 C, 1.62 V, low passives
     - 0.36
     - 2.4
     -
     -
   * - ff, -40 C, 1.98 V, low passives
     -
     -
     - 1.74
     - 2.035
   * - ff, 85 C, 1.62 V, low passives
     -
     -
     - 0.15
     - 1.988

Commands, on the drawn core after `make layout`::

  signoff sim signoff/wakebiquad.toml release --corner ss_cold
  signoff sim signoff/wakebiquad.toml release --corner tt
  signoff sim signoff/wakebiquad.toml release --corner ff_hot
  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at temp=-40
  signoff sim signoff/crossings/wakebiquad.toml ac --corner ff_hot --at vdd=1.62

With z clamped, the kick at ss_cold is 2.1 mV against the 11.2 mV of
attempt 3 alone, so the larger Miller current did reach the capacitors
through the weak hold. The whole run and `make crossings` after this
change are given in the Crossings record and the README.

Conclusion
----------

Attempt 3 is built, on top of the clamping z hold. At ff, -40 C, 1.98 V and
low passives hp_peak is 1.74 dB on the drawn core, and the release kick at
ss_cold is 2.1 mV. The quiet tracks named in the notes do not reach the
row on their own, because the peaking follows the total wiring capacitance
on out, mir and X more than the coupling between them (3.41 dB with two
empty tracks between the nets). The compensation does reach it, once the
hold keeps the Miller current off the integrating capacitors. fo at ff,
85 C, 1.62 V moves to 1.988 MHz, close to the 1.99 limit.
