DDCC headroom at the 1.62 V crossings
=====================================

The ddcc_headroom row asks for a least Vds - Vdsat of at least 0 mV over the
tails, pairs, pair cascodes, mirror and mirror cascodes of one conveyor,
taken by the ddcc_loop bench at three input points (y3 at VCM + 0.1 V, y3 at
VCM - 0.1 V, and y1 at VCM + 0.1 V with y3 at VCM). After the DDCC headroom
record the row is met at tt, ss_cold and ff_hot, but the crossings run
after it (Crossings record, results after the headroom change) missed it at
the three crossings at 1.62 V, with -40.9 mV at ff, 85 C, -13.6 mV at ss,
85 C and -2.3 mV at ff, -40 C. This record is
aimed at those three cases on the drawn core, without missing any row at
the signoff corners. Figures up to the Drawn section are from the
schematics (`--schematic`). Attempt 3 is the one built.

Starting point
--------------

The worst case is ff, 85 C, 1.62 V, low passives. The margin vector at its
least input point, y1 at VCM + 0.1 V, is printed below in mV, in the
bench's order.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic
     - Drawn
   * - XM1, XM2
     - -39.8, 71.5
     - -40.9, 70.3
   * - XM3, XM4
     - 69.2, -37.0
     - 68.0, -38.1
   * - XQ1, XQ2
     - 81.3, 182.7
     - 81.8, 181.5
   * - XQ3, XQ4
     - 74.3, 190.5
     - 74.8, 189.3
   * - XMP1, XMP2
     - 42.5, 49.1
     - 40.7, 47.1
   * - XMC1, XMC2
     - 96.0, 204.5
     - 98.3, 205.1
   * - XMT1, XMT2
     - 141.2, 140.8
     - 141.2, 140.9

Commands::

  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at vdd=1.62 --schematic
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at vdd=1.62

Both give XM1 at y1 at VCM + 0.1 V as the least device (-39.8 and
-40.9 mV), with pm_deg of 84.1 and 76.1 and gain150_ratio of 0.918 and
0.929. The other points at 1.62 V and the signoff corners, on the
schematic, are below.

.. list-table::
   :header-rows: 1

   * - Case
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
   * - ss_cold
     - 8.8
     - XM4, y1 at VCM + 0.1 V
     - 92.6
     - 0.704
   * - tt
     - 23.2
     - XM1, y1 at VCM + 0.1 V
     - 90.7
     - 0.848
   * - ff_hot
     - 13.9
     - XQ3, y3 at VCM + 0.1 V
     - 86.7
     - 0.900
   * - ff, 85 C, 1.62 V
     - -39.8
     - XM1, y1 at VCM + 0.1 V
     - 84.1
     - 0.918
   * - ss, 85 C, 1.62 V
     - -14.7
     - XM4, y1 at VCM + 0.1 V
     - 93.3
     - 0.889
   * - ff, -40 C, 1.62 V
     - -1.3
     - XM1, y1 at VCM + 0.1 V
     - 83.2
     - 0.761

Commands, before any change::

  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot --schematic
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at vdd=1.62 --schematic
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ss_cold --at temp=85 --schematic
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at temp=-40 --at vdd=1.62 --schematic

ss_low_rc (1.8 V) gives -0.3 mV on the schematic, at the second tail with
y3 at VCM - 0.1 V. It is not at 1.62 V and it is not a pair limit, so it is
followed only for its figure here.

The stack at 1.62 V
-------------------

The operating points and the probe figures in this section were printed by
ngspice, run by hand on the decks that the commands above wrote, with
print lines added after the margin vector and a fourth input point (y1 at
VCM + 75 mV, y2 and y3 at VCM - 75 mV, the gain150 point). For the
candidates, device lines of the deck's cells.spice were edited in a copy.
These are probes only. Every attempt below was run again with signoff.

A pair device's Vds is the drop I Rq of the cascode replica plus the Vgs
difference of XMQ1 and XQ1, which is -10 to -20 mV. The replica's current
comes from XMB1, a pfet_01v8_lvt of L = 1 um whose gate sits on VBP. The
cascode above the pair has out (or mir) for its drain, and out is set by
the x driver's Vgs, near 0.8 V. The tail sits one pair Vgs below the input.
At y1 at VCM + 0.1 V the pair device with the larger current carries about
1.27 times its balanced current.

.. list-table::
   :header-rows: 1

   * - Case
     - Replica current, uA
     - I Rq, V
     - Pair Vds, V
     - Pair Vdsat, V
     - out, V
   * - ss_cold
     - 6.78
     - 0.234
     - 0.214
     - 0.203
     - 0.799
   * - tt
     - 10.09
     - 0.318
     - 0.303
     - 0.280
     - 0.820
   * - ff_hot
     - 14.39
     - 0.402
     - 0.392
     - 0.363
     - 0.852
   * - ff, 85 C, 1.62 V
     - 12.03
     - 0.336
     - 0.320
     - 0.360
     - 0.809
   * - ss, 85 C, 1.62 V
     - 9.04
     - 0.332
     - 0.314
     - 0.327
     - 0.818
   * - ff, -40 C, 1.62 V
     - 8.98
     - 0.236
     - 0.219
     - 0.220
     - 0.779

The figures are for XM1 at y1 at VCM + 0.1 V. The reference is a
constant-gm cell, so I Rq and the pair's overdrive follow each other over
process and resistor corner, and the hot cases lose on two counts.

- Supply. From ff_hot to ff, 85 C, 1.62 V the pair's Vdsat does not move
  (0.363 and 0.360 V), but its Vds falls by 72 mV. The tail current falls by
  7% with IREF, and XMB1 loses another 10% by channel-length modulation,
  since its Vsd falls from 0.68 to 0.40 V while the VBP diode keeps 0.65 V.
  XMB1 gives 1.13 times the tail's unit at 1.98 V and 1.02 times at 1.62 V.
  out falls by 43 mV with the x stage's current.
- Temperature. From ss_cold to ss, 85 C the pair's Vdsat grows by 124 mV
  (mobility) and I Rq by 98 mV.

At ff, 85 C, 1.62 V the stack from the tail to out has 41.5 mV to spare on
the out side at y1 at VCM + 0.1 V (XM1 -39.8 mV, XQ1 81.3 mV) and 46.6 mV at
y3 at VCM + 0.1 V (XM3 -2.9 mV, XQ3 49.5 mV). A shift of every pair drain
must therefore land between +39.8 and +49.5 mV there. The tails (at least
28 mV there) and the mirror side (XQ2 and XQ4 over 158 mV, the mirror
cascodes over 77 mV) are not the limit.

Limits on the fixes:

- gain150_ratio at ss_cold is 0.704 against 0.7, and it falls when the pair
  gets more Vds at ss_cold. The loop gain at balance rises while the gain at
  150 mV does not. With Rq 5% larger, t0 goes from 2.563 to 2.582, t150
  stays at 1.803 and the ratio falls to 0.698. At the gain150 point the pair
  devices are at -2.1 and -4.4 mV. ss_cold is also at 1.62 V, so the fix has
  to tell the hot cases from the cold one by something other than the
  supply.
- ff_hot keeps 13.9 mV on XQ3 at y3 at VCM + 0.1 V, so the pair drains may
  rise there by no more than that.
- Phase margin is 83 degrees or more on the schematic at every case above,
  so it does not bind. No candidate below changes the tail or the standing
  currents.

Candidates, each probed at ss_cold, ff, 85 C, 1.62 V, ff_hot and ss, 85 C,
1.62 V:

- A larger Rq moves every case alike. It cannot give the +40 mV at ff,
  85 C without the ss_cold ratio going under 0.7.
- A narrower XMQ1 and XMQ2 (W = 2.5 um, four times the density) raises the
  pair Vds by 63, 70, 90 and 67 mV. It does not tell the cases apart.
- Pair cascodes at L = 0.5 um lower their Vdsat and give them 17 to 35 mV
  more room at every case. The pairs move by -0.2 to +3.5 mV and the
  ss_cold ratio falls by 0.001.
- A pair device as the cascode bias diode (nfet_01v8_lvt W/L 10/5, like
  XM1) adds its own overdrive to the pair drain. With the shorter cascodes
  and the same Rq it raises the pair Vds by 45, 84, 113 and 71 mV. This
  follows the pair's Vdsat and tells the hot cases from ss_cold.
- XMB1 at a longer L with the VBP diode at the same L cuts the supply term.
  At L = 2 um the ff, 85 C, 1.62 V case gains about 9 mV against ff_hot.
- Rq drawn 0.35 um wide, the width of the reference resistor XR1 of
  bias_ref, at the same nominal value, keeps the reference's process
  spread in I Rq. Probed with the other changes of attempt 3 and XMB1 at
  L = 2 um, the pair Vds falls by 8 mV at ss_cold, which lifts its
  ratio by 0.006, and rises by 1 mV at ff, 85 C.
- The tail and the mirror cascode bias are not limits at 1.62 V, so they
  were left as they are.

Attempt 1: pair cascodes at L = 0.5 um
--------------------------------------

XQ1 to XQ4 go from W/L 20/1 to 20/0.5, and XMQ1 and XMQ2 from 10/1 to
10/0.5, so the replica keeps the cascodes' density. The bench replicas XCR1
to XCR4 follow. This gives the cascodes room before the pair drains are
moved.

.. list-table::
   :header-rows: 1

   * - Case
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
   * - ss_cold
     - 8.6
     - XM4, y1 at VCM + 0.1 V
     - 94.0
     - 0.703
   * - tt
     - 23.7
     - XM1, y1 at VCM + 0.1 V
     - 91.7
     - 0.849
   * - ff_hot
     - 18.9
     - XMT2, y3 at VCM - 0.1 V
     - 87.7
     - 0.906
   * - ff, 85 C, 1.62 V
     - -36.3
     - XM1, y1 at VCM + 0.1 V
     - 85.1
     - 0.915
   * - ss, 85 C, 1.62 V
     - -12.8
     - XM4, y1 at VCM + 0.1 V
     - 94.3
     - 0.887
   * - ff, -40 C, 1.62 V
     - -0.7
     - XM1, y1 at VCM + 0.1 V
     - 84.4
     - 0.759

Commands, with attempt 1 applied: the six commands of the starting point.

XQ3 at ff_hot now keeps 49.2 mV and at ff, 85 C, 1.62 V 78.7 mV at y3 at
VCM + 0.1 V. The pairs are still short, so the attempt fails at the three
crossings.

Attempt 2: a pair device as the cascode bias diode
--------------------------------------------------

On top of attempt 1, XMQ1 and XMQ2 become nfet_01v8_lvt W/L 10/5 with two
fingers, the pair's own device at the replica's 10 uA. Rq goes from 31.5 to
24.5 kOhm (L = 109.8 um), chosen from the probes to take back most of
what the new diode adds at ss_cold.

.. list-table::
   :header-rows: 1

   * - Case
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
   * - ss_cold
     - 15.2
     - XM4, y1 at VCM + 0.1 V
     - 94.0
     - 0.699
   * - tt
     - 54.1
     - XM1, y1 at VCM + 0.1 V
     - 92.0
     - 0.842
   * - ff_hot
     - -8.4
     - XQ3, y3 at VCM + 0.1 V
     - 87.9
     - 0.894
   * - ff, 85 C, 1.62 V
     - 9.7
     - XM1, y1 at VCM + 0.1 V
     - 85.4
     - 0.901
   * - ss, 85 C, 1.62 V
     - 17.5
     - XM4, y1 at VCM + 0.1 V
     - 94.6
     - 0.880
   * - ff, -40 C, 1.62 V
     - 20.9
     - XM1, y1 at VCM + 0.1 V
     - 84.7
     - 0.748

Commands, with attempt 2 applied: the six commands of the starting point.

The three crossings are met, but the attempt fails at two signoff
corners. gain150_ratio at ss_cold is 0.699, and XQ3 at ff_hot is short by
8.4 mV, because XMB1 still gives its extra 13% at 1.98 V. A smaller Rq
would help both but take the margin at ff, 85 C with it.

Attempt 3: a longer replica source and Rq at the reference's width
------------------------------------------------------------------

On top of attempt 2:

- XMB1 and XMB2 go from W/L 4/1 to 6/1.5, and the VBP diode of bias_dist
  follows (XMPP 6/1.5 and its boost copy XMPPB 24/1.5 with four fingers).
  The density is unchanged, so the replica still carries one unit.
- XRQ1 and XRQ2 become res_high_po W = 0.35 um, L = 22.7 um (24.3 kOhm).

The bench stand-ins on VBP follow (XBP of ddcc_block and XMPS of bias_dist),
and the bias_dist bench's VBP load goes from 0.5 to 1.1 pF, because the
gate area on the line grows 2.25 times.

The longer source gives the 1.62 V cases part of the supply term back, and
the narrow Rq moves a few millivolts from ss_cold to the fast cases, which
buys back the ss_cold ratio.

.. list-table::
   :header-rows: 1

   * - Case
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
   * - ss_cold
     - 3.7
     - XM4, y1 at VCM + 0.1 V
     - 93.9
     - 0.705
   * - tt
     - 38.6
     - XM1, y1 at VCM + 0.1 V
     - 91.9
     - 0.845
   * - ff_hot
     - 7.0
     - XQ3, y3 at VCM + 0.1 V
     - 87.9
     - 0.898
   * - ff, 85 C, 1.62 V
     - 6.8
     - XM1, y1 at VCM + 0.1 V
     - 85.5
     - 0.901
   * - ss, 85 C, 1.62 V
     - 5.3
     - XM4, y1 at VCM + 0.1 V
     - 94.6
     - 0.882
   * - ff, -40 C, 1.62 V
     - 17.1
     - XM1, y1 at VCM + 0.1 V
     - 84.7
     - 0.749

Commands, with attempt 3 applied: the six commands of the starting point.

Every case is met, with gain150_ratio at ss_cold back to 0.705. The least
margins are now spread over the binding cases (ss_cold 3.7, ff_hot 7.0,
ff, 85 C 6.8 and ss, 85 C 5.3 mV), so a larger or smaller Rq only takes
margin from one of them to give it to another. The other crossings give
45.6 mV at ss, -40 C, 1.98 V, 54.9 mV at ff, -40 C, 1.98 V, 14.9 mV at
ff_high_rc and 0.0 mV at ss_low_rc (`--corner ss_cold --at vdd=1.98`,
`--corner ff_hot --at temp=-40`, `--corner ff_high_rc` and `--corner
ss_low_rc` with the crossings configuration and `--schematic`).

The replica source was first built at W/L 10/2, with XMPP 10/2, XMPPB 40/2
and Rq of L = 22.2 um. That met ddcc_loop at every case above, on the
schematic and drawn, but the drawn whole circuit gave a release kick of
10.5 mV at ss_cold against 10 (8.0 mV before the change). The VBP line
carried five times its former gate area, and the pair-device diode charges
pc more slowly than the former one. On the schematic the kick was 13.9 mV
(6.2 mV before any change), 2.6 mV with XMB1 and the VBP diode back at
4/1, 3.5 mV with the former XMQ1, 6.5 mV at 8/2 and 2.4 mV at 6/1.5
(`signoff sim signoff/wakebiquad.toml release --corner ss_cold
--schematic`, in copies of the tree). The 6/1.5 source gives the least
kick and is the one recorded above, with Rq re-centred from 22.2 to
22.7 um.

With everything else of attempt 3, the 6/1.5 source carries 12.00 uA at
ff, 85 C, 1.62 V and 14.30 uA at ff_hot, against 11.79 and 14.33 uA at
4/1. Back at 4/1 the row gives -0.8 mV at ff, 85 C, 1.62 V, 7.2 mV at
ff_hot and -3.0 mV at ss_cold (gain150_ratio 0.712), so the longer source
is worth about 7 mV at the 1.62 V cases (the three ddcc_loop commands with
`--schematic`, in a copy of the tree, and print runs of their decks). XMB1
itself, which is not in the row, now sits at its Vdsat at ff, 85 C,
1.62 V (Vsd 0.358 V against 0.365 V), where it had 38 mV before. Its
current there is still 1.02 times the tail's unit.

Drawn
-----

The layout scripts draw the sizes of attempt 3, with placement and wiring
unchanged.

- ddcc: XMQ1 and XMQ2 are two fingers of W/L 5/5, XQ1 to XQ4 keep two
  fingers of 10 um at L = 0.5 um, and XMB1 and XMB2 are one finger of 6/1.5.
  XRQ1 and XRQ2 are 0.35 um snakes of two 13.37 um segments, which Magic
  extracts as L = 22.71 um. The resistor procedure now takes a 0.35 um head,
  with one column of contacts.
- bias_dist: XMPP is one finger of 6/1.5 and XMPPB four.

ddcc goes from 285.6 x 80.5 to 280.8 x 68.3 um, since the former Rq snakes
were the tallest cells of its NMOS row. bias_dist keeps 234.1 x 138.8 um.
Both cells end SIGNOFF PASS (`signoff run signoff/ddcc.toml` and `signoff
run signoff/bias_dist.toml`), with pm_drawn at 76.6 deg or more and
replica_after_lines_drawn at 602 ns or more, and the planted riser-via
fault is still caught by LVS.

The whole circuit on the extracted cells, with bias_ref and ready_det from
their schematics, gives the figures below.

.. list-table::
   :header-rows: 1

   * - Case
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
   * - ss_cold
     - 5.0
     - XM4, y1 at VCM + 0.1 V
     - 82.5
     - 0.703
   * - tt
     - 38.7
     - XM1, y1 at VCM + 0.1 V
     - 81.4
     - 0.845
   * - ff_hot
     - 7.7
     - XQ3, y3 at VCM + 0.1 V
     - 78.2
     - 0.899
   * - ff, 85 C, 1.62 V
     - 5.8
     - XM1, y1 at VCM + 0.1 V
     - 77.1
     - 0.905
   * - ss, 85 C, 1.62 V
     - 6.7
     - XM4, y1 at VCM + 0.1 V
     - 85.4
     - 0.885
   * - ff, -40 C, 1.62 V
     - 16.0
     - XM1, y1 at VCM + 0.1 V
     - 74.3
     - 0.753
   * - ss, -40 C, 1.98 V
     - 46.8
     - XM1, y1 at VCM + 0.1 V
     - 83.3
     - 0.714
   * - ff, -40 C, 1.98 V
     - 53.8
     - XM1, y1 at VCM + 0.1 V
     - 75.3
     - 0.761
   * - ff_high_rc
     - 15.6
     - XQ3, y3 at VCM + 0.1 V
     - 85.2
     - 0.796
   * - ss_low_rc
     - -0.5
     - XMT2, y3 at VCM - 0.1 V
     - 76.4
     - 0.878

Commands, with attempt 3 and the redrawn cells: the six commands of the
starting point without `--schematic`, and::

  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ss_cold --at vdd=1.98
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at temp=-40
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_high_rc
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ss_low_rc

The row is met at the three signoff corners and at every crossing at
1.62 V, within 1.4 mV of the schematic. ss_low_rc (1.8 V) gives -0.5 mV
against -0.8 mV in the Crossings record. Its limit is the second tail with
y3 at VCM - 0.1 V, which this change does not touch.

The other rows near the change, against the signoff run at c08540b
(Results section of the README), are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Signoff run at c08540b
     - Attempt 3 drawn
   * - ac.fo_mhz
     - tt, ss_cold, ff_hot
     - 1.535, 1.243, 1.956
     - 1.535, 1.243, 1.954
   * - ac.q
     - tt, ss_cold, ff_hot
     - 0.975, 0.964, 0.981
     - 0.976, 0.966, 0.982
   * - ac.hp_peak_db
     - tt, ss_cold, ff_hot
     - 1.49, 2.13, 1.74
     - 1.15, 1.78, 1.41
   * - ac.hp_pass_db
     - tt
     - +0.35
     - +0.09
   * - thd.bp_thd_pct
     - tt, ss_cold, ff_hot
     - 0.43, 0.53, 0.68
     - 0.44, 0.57, 0.73
   * - release.kick_mv
     - tt, ss_cold, ff_hot
     - 3.5, 8.0, 5.2
     - 3.2, 8.1, 5.1
   * - bias_dist.replica_lag_ns
     - tt, ss_cold, ff_hot
     - 814, 1078, 602
     - 813, 1076, 602
   * - wake.ready_us
     - ss_cold
     - 1.46
     - 1.46

Commands, with attempt 3 and the redrawn cells, one corner at a time::

  signoff sim signoff/wakebiquad.toml ac --corner tt
  signoff sim signoff/wakebiquad.toml thd --corner tt
  signoff sim signoff/wakebiquad.toml release --corner tt
  signoff sim signoff/wakebiquad.toml bias_dist --corner tt
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold

and the same for ss_cold and ff_hot where the table lists them. Every row
in these runs is met. READY still follows the bias by 0.60 us at ss_cold,
and the VBP line settles in 762 ns there, before VBPC (850 ns).

The HP peak falls at every corner, while the wiring on out and mir is
unchanged (136 and 122 fF before, 137 and 123 fF after, from `signoff
extract signoff/wakebiquad.toml ddcc` in copies of the tree). The cause of
the fall was not isolated. The planted compensation fault
(tests/faults/ddcc_comp_cap.patch, applied in a copy and drawn with `make
-B build/layout/ddcc.gds`) still gives an HP peak of 9.47 dB at ff_hot
(`signoff sim signoff/wakebiquad.toml ac --corner ff_hot`), so it is still
caught.

The offset bench at tt, 30 mismatch samples on the drawn core (`signoff
sim signoff/wakebiquad.toml offset --corner tt -j 1`), gives a worst LP
offset of 11.4 mV against 20 and a signed sigma of 4.5 mV (15.3 and
5.6 mV in the signoff run at c08540b). It was run because the pair
cascodes and the pair drain bias changed. The other corners were not run
for offset.

Second tail at ss devices with low resistors
--------------------------------------------

After attempt 3 the one case left is ss_low_rc (ss devices, 27 C, 1.8 V,
low passives), at the second tail with y3 at VCM - 0.1 V. The low resistors
raise IREF to about 14 uA there, so the tails carry their most current
while the slow pair needs its largest Vgs, and the tail's Vds is y3 less
that Vgs. The schematic gives +0.03 mV and the drawn core -0.5 mV. Only
the tail's Vdsat can move, and it falls with the current density of every
device on VBN, since the tails mirror the VBN unit.

Two hand runs of the schematic ddcc_loop deck at ss_low_rc, with the
devices edited in the deck's netlist and the tail replicas XTR1 and XTR2
following, compared the ways to lower that density:

.. list-table::
   :header-rows: 1

   * - Change to every VBN-gated device
     - vds_margin_mv
     - gain150_ratio
   * - none
     - 0.0
     - 0.881
   * - L from 1 to 0.9 um
     - 4.7
     - 0.882
   * - W 10% larger
     - 4.0
     - 0.882

The shorter L gives more and keeps the cells' height, so it is built: the
tails XMT1 and XMT2, XMRN, and in bias_dist XMNN, XMNP, XMNQ, their boost
copies and XMNR go to L = 0.9 um, with the bench stand-ins (XTR1, XTR2,
XMS, XMSM and XBN) following. The same edit at tt, ss_cold and ff_hot moved
the schematic margins by +0.02, +0.04 and +0.40 mV. Both cells end SIGNOFF
PASS after `make layout`.

.. list-table::
   :header-rows: 1

   * - Case, drawn
     - vds_margin_mv
     - gain150_ratio
     - pm_deg
   * - ss_low_rc
     - 4.2
     - 0.884
     -
   * - ff, 85 C, 1.62 V, low passives
     - 5.7
     -
     -
   * - ss, 85 C, 1.62 V, high passives
     - 6.9
     -
     -
   * - ff, -40 C, 1.62 V, low passives
     - 15.8
     -
     -
   * - tt
     - 38.7
     - 0.850
     - 82.1
   * - ss_cold
     - 5.1
     - 0.705
     - 83.6
   * - ff_hot
     - 8.2
     - 0.906
     - 79.4

These drawn figures also carry the compensation of the HP peaking crossing
record (1.15 pF with 10 kOhm), which lowers pm_deg against the table of
attempt 3.

Commands::

  signoff run signoff/ddcc.toml -j 1
  signoff run signoff/bias_dist.toml -j 1
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ss_low_rc
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at vdd=1.62
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ss_cold --at temp=85
  signoff sim signoff/crossings/wakebiquad.toml ddcc_loop --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot

Conclusion
----------

Attempt 3 meets ddcc_headroom at every crossing at 1.62 V on the drawn
core (5.8, 6.7 and 16.0 mV at ff, 85 C, ss, 85 C and ff, -40 C) and at tt,
ss_cold and ff_hot (38.7, 5.0 and 7.7 mV). Phase margins are 74 deg or
more and gain150_ratio is 0.703 or more. The filter, THD, release, bias
and wake rows are met wherever they were run, and so is the LP offset at
tt. It is kept. The changes are:

- the pair cascodes XQ1 to XQ4 at L = 0.5 um,
- a pair device (nfet_01v8_lvt W/L 10/5) as the cascode bias diode XMQ1
  and XMQ2,
- the replica source XMB1 and XMB2 and the VBP diode of bias_dist at
  L = 1.5 um, W/L 6/1.5,
- XRQ1 and XRQ2 at 0.35 um wide and 24.3 kOhm.

The margins are thin at four cases at once (5 to 8 mV drawn), and
gain150_ratio at ss_cold (0.703 drawn) still binds any further move of
the pair drains. ss_low_rc at 1.8 V, whose limit is the second tail, is met
with the VBN devices at L = 0.9 um (4.2 mV drawn).
