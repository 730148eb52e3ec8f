DDCC headroom
=============

The ddcc_headroom row asks for a least Vds - Vdsat of at least 0 mV over the
tails, pairs, pair cascodes, mirror and mirror cascodes of one conveyor. The
ddcc_loop bench takes it from node voltages less the Vdsat of replica
devices at three input points: y3 at VCM + 0.1 V, y3 at VCM - 0.1 V, and y1
at VCM + 0.1 V with y3 at VCM. x follows y1 - y2 + y3, so the last point
puts 100 mV across both pairs. Every figure up to the Drawn section is from
the schematics (`--schematic`), and the Drawn section gives the extracted
layouts. Attempt 2 is the one built.

Starting point
--------------

The unchanged netlists give the figures below. The margin vector is printed
in the order XM1 to XM4, XQ1 to XQ4, XMP1, XMP2, XMC1, XMC2, XMT1, XMT2.

.. list-table::
   :header-rows: 1

   * - Corner
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
     - idd_ua
   * - ss_cold
     - -4.0
     - XM4, y1 at VCM + 0.1 V
     - 92.4
     - 0.716
     - 137.6
   * - tt
     - 6.5
     - XM1, y1 at VCM + 0.1 V
     - 90.5
     - 0.852
     - 195.0
   * - ff_hot
     - -13.9
     - XMT2, y3 at VCM - 0.1 V
     - 86.4
     - 0.900
     - 265.9

Commands, before any change::

  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt --schematic

The pending list gives -14.1 mV at ff_hot and -1.8 mV at ss_cold, which are
the figures of the drawn conveyor.

The node voltages and replica operating points quoted in this section were
printed by the same deck with print lines added after the margin vector, run
with the same commands and `--out` to a scratch folder.

Tail at ff_hot. With y3 at VCM - 0.1 V the second tail sits one pair Vgs
below y3, at 0.174, 0.171 and 0.162 V at ss_cold, tt and ff_hot. Its Vdsat
grows from 0.098 to 0.136 and 0.176 V over the same corners, because the
tail carries 33, 44 and 57 uA (the bias current follows the reference's
corner spread) and the hot channel has lower mobility. The tail's room is
nearly fixed and its need is not, so ff_hot is 14 mV short.

Pair at ss_cold. The cascode replica holds each pair drain at I Rq plus the
Vgs difference of XMQ1 and XQ1 above its tail. With 100 mV across the first
pair, XM1 carries 20 uA at ss_cold against 14 uA at balance, and its Vdsat
of 0.204 V meets a Vds of 0.203 V (0.280 against 0.286 V at tt, 0.361 against 0.371 V at
ff_hot). XM4 is its counterpart on the second pair, where x sits 0.1 V above
y3. I Rq and the pair's Vdsat both scale with the bias current, so the least
pair margin is -4, 6 and 10 mV at ss_cold, tt and ff_hot. It is short only
at ss_cold, but it is thin everywhere.

Limits on the fixes:

- The pair geometry is held by linearity. gain150_ratio is 0.716 at ss_cold,
  only 0.016 over the 0.7 that keeps THD (Linearity paragraph of the
  architecture), and a wider pair would lower its overdrive.
- A larger Rq gives the pair more Vds, but takes it from the pair cascodes.
  With y3 at VCM + 0.1 V the second tail rises by 0.1 V while out stays at
  0.80 to 0.85 V, set by the x driver's Vgs, so XQ3 keeps 33 mV at ff_hot
  and XQ4 45 mV at ss_cold, where mir sits at 0.67 V. The pair Vds is
  0.22, 0.31 and 0.39 V at ss_cold, tt and ff_hot, so every millivolt that
  a larger Rq gives the pair at ss_cold costs about 1.7 mV of XQ3 at
  ff_hot.
- The tail's Vdsat falls only with its current density. A wider tail at the
  same current needs a VBN unit of the same lower density wherever VBN is
  mirrored.

Attempt 1: VBN unit at half density
-----------------------------------

Every device gated by VBN is twice as wide at the same L and finger width,
so the feeds from IREF still set the same currents. In ddcc these are the
tails XMT1 and XMT2 (W/L 40/1, nf 20) and the standing-current reference
XMRN (8/1). In bias_dist they are the VBN diode XMNN and the VBP and VBPC
feeds XMNP and XMNQ (8/1), their boost copies XMNNB, XMNPB and XMNQB (32/1),
and the replica sink XMNR (8.4/1, still 5% over the unit). The tail
replicas XTR1 and XTR2 of the ddcc_loop bench follow, and so do the unit
stand-ins XMS and XMSM of the bias_dist bench and XBN of the ddcc_block
bench. The bias_dist bench's VBN load goes from 1.5 to 3 pF, because the
gate area on the line doubles.

The reason is the tail at ff_hot. At half the density its Vdsat should fall
by up to a factor of 1.4, which covers the 14 mV shortfall. The pair margin
was not expected to move, since the pair Vds is set above the tail.

.. list-table::
   :header-rows: 1

   * - Corner
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
     - idd_ua
   * - ss_cold
     - -1.5
     - XM4, y1 at VCM + 0.1 V
     - 92.5
     - 0.711
     - 137.6
   * - tt
     - 9.1
     - XM1, y1 at VCM + 0.1 V
     - 90.6
     - 0.852
     - 196.1
   * - ff_hot
     - 11.1
     - XM1, y1 at VCM + 0.1 V
     - 86.6
     - 0.906
     - 269.2

Commands, with attempt 1 applied::

  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt --schematic

The second tail at ff_hot rises from -14 to +19 mV, and its Vdsat falls from
0.176 to 0.135 V (print run of the same deck). The pair
at ss_cold stays short at -1.5 mV, so the attempt fails at ss_cold.
gain150_ratio at ss_cold falls to 0.711.

Attempt 2: pair Vds raised by 5%
--------------------------------

On top of attempt 1, XRQ1 and XRQ2 go from 30 to 31.5 kOhm (L = 135.5 um).

At ss_cold this adds about 11 mV to every pair's Vds, and at ff_hot about
19 mV, which XQ3 can give from the 32 mV it keeps after attempt 1. gain150
at ss_cold is expected to fall further, so the step is kept small.

.. list-table::
   :header-rows: 1

   * - Corner
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
     - idd_ua
   * - ss_cold
     - 8.8
     - XM4, y1 at VCM + 0.1 V
     - 92.6
     - 0.704
     - 137.6
   * - tt
     - 23.2
     - XM1, y1 at VCM + 0.1 V
     - 90.7
     - 0.848
     - 196.1
   * - ff_hot
     - 13.9
     - XQ3, y3 at VCM + 0.1 V
     - 86.7
     - 0.900
     - 269.3

Commands, with attempt 2 applied::

  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt --schematic

The row is met at the three corners, with phase margin and gain150_ratio
inside their limits. The limit at ff_hot has moved to the pair cascode XQ3,
and gain150_ratio at ss_cold is 0.704.

Attempt 3: wider pair cascodes
------------------------------

On top of attempt 2, the pair cascodes XQ1 to XQ4 are twice as wide (W/L
40/1, nf 4), and their bias replicas XMQ1 and XMQ2 follow (20/1, nf 2) so
that both stay at the same current density. The bench replicas XCR1 to XCR4
follow the cascodes.

A wider cascode has a lower Vdsat, so XQ3 at ff_hot gets back what attempt
2 took. Its Vgs also rises less when the pair current swings, which gives
the pair device a few millivolts at the 100 mV point.

.. list-table::
   :header-rows: 1

   * - Corner
     - vds_margin_mv
     - Least device and point
     - pm_deg
     - gain150_ratio
     - idd_ua
   * - ss_cold
     - 13.0
     - XM4, y1 at VCM + 0.1 V
     - 89.6
     - 0.704
     - 137.6
   * - tt
     - 27.3
     - XM1, y1 at VCM + 0.1 V
     - 88.7
     - 0.849
     - 196.1
   * - ff_hot
     - 19.0
     - XMT2, y3 at VCM - 0.1 V
     - 84.9
     - 0.900
     - 269.3

Commands, with attempt 3 applied::

  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot --schematic
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt --schematic

The row is met at the three corners. XQ3 at ff_hot now keeps 38 mV, and the
second tail at ff_hot (19 mV) and the pair at ss_cold (13 mV) are the
limits. Phase margin falls by 1.8 to 3 degrees with the larger cascodes and
gain150_ratio is unchanged.

A larger Rq does not fit. The same tree with XRQ1 and XRQ2 at 32.4 kOhm
(L = 139.3 um), run as `signoff sim signoff/wakebiquad.toml ddcc_loop
--corner ss_cold --schematic` with `--out` to a scratch folder in a copy of
the tree, gives 19.1 mV at ss_cold but a
gain150_ratio of 0.699.

Other figures of attempt 3
--------------------------

The wider VBN unit doubles the gate load on VBN, and gain150 fell at
ss_cold, so the rows nearest to those changes were run once on both
netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Starting point
     - Attempt 3
   * - thd.bp_thd_pct
     - ss_cold
     - 0.570
     - 0.586
   * - thd.bp_thd_pct
     - tt
     - 0.478
     - 0.505
   * - thd.bp_thd_pct
     - ff_hot
     - 0.883
     - 0.799
   * - release.kick_mv
     - ss_cold
     - 7.65
     - 4.99
   * - release.kick_mv
     - tt
     - 2.46
     - 1.87
   * - release.kick_mv
     - ff_hot
     - 5.40
     - 5.23
   * - bias_dist.vbn_settle_ns
     - ss_cold
     - 521
     - 648
   * - bias_dist.line_settle_ns
     - ss_cold
     - 748
     - 858
   * - bias_dist.replica_lag_ns
     - ss_cold
     - 1044
     - 1075
   * - bias_dist.replica_lag_ns
     - ff_hot
     - 617
     - 652
   * - wake.ready_us
     - ss_cold
     - 1.357
     - 1.396
   * - wake.wake_us
     - ss_cold
     - 1.446
     - 1.446

Commands, before any change::

  signoff sim signoff/wakebiquad.toml thd --corner ss_cold,tt,ff_hot --schematic -j 1
  signoff sim signoff/wakebiquad.toml bias_dist --corner ss_cold,tt,ff_hot --schematic -j 1
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold --schematic -j 1
  signoff sim signoff/wakebiquad.toml release --corner ss_cold,tt,ff_hot --schematic -j 2

and with attempt 3 applied::

  signoff sim signoff/wakebiquad.toml thd --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml thd --corner tt,ff_hot --schematic -j 1
  signoff sim signoff/wakebiquad.toml bias_dist --corner ss_cold,tt,ff_hot --schematic -j 1
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold --schematic -j 1
  signoff sim signoff/wakebiquad.toml release --corner ss_cold,tt,ff_hot --schematic -j 2

Every row in these runs is met. The VBN line settles 127 ns later at
ss_cold, and READY follows 39 ns later, still 0.60 us after the bias
current settles. The offset bench was not run. None of the changed devices
is in the offset path, and the LP offset record gives 0.024 mV per mV for
the pair cascodes and at most 0.006 mV per mV for the bias devices.

Conclusion
----------

Attempt 3 meets the row at tt, ss_cold and ff_hot, with 27.3, 13.0 and
19.0 mV, phase margins of 84.9 degrees or more and gain150_ratio of 0.704 or
more. Each conveyor draws 1 uA more at tt (196.1 against 195.0 uA), so the
macro stays near 0.69 mA against its 1.6 mA limit.

gain150_ratio at ss_cold is now the binding figure, 0.004 over its limit,
so the headroom cannot be bought with more pair Vds. The drawn layouts still
carry the old sizes, so the row on the extracted conveyor keeps the pending
list's figures until the tails, XMRN, XRQ1 and XRQ2, the pair cascodes and
their replicas, and the VBN devices of bias_dist are redrawn. The drawn
conveyor differed from the schematic by 2.2 mV at ss_cold before the
change, so the 13 mV should be confirmed on the extracted netlists.

Drawn
-----

The layout scripts now draw the sizes of attempt 3, with placement and
wiring unchanged. In ddcc the tails have 20 fingers, XMRN 4, the pair
cascodes 4 and their replicas 2, each at its former finger width, and the
XRQ1 and XRQ2 snakes have 23.16 um segments, which Magic extracts as
L = 135.51 um. In bias_dist XMNN, XMNP, XMNQ and XMNR have 4 fingers and
XMNNB, XMNPB and XMNQB have 16. ddcc grows from 263.7 x 79.4 to
298.5 x 80.5 um, and bias_dist from 192.8 to 234.1 um in width. Both cells
end SIGNOFF PASS (`signoff run signoff/ddcc.toml` and `signoff run
signoff/bias_dist.toml`), with pm_drawn at 70.7 deg or more and
replica_after_lines_drawn at 602 ns or more, and the planted riser-via fault
is still caught by LVS.

The whole circuit on the extracted cells, with bias_ref and ready_det from
their schematics, gives the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ddcc_loop.vds_margin_mv
     - 27.4
     - 14.1
     - 19.4
   * - Least device and point
     - XM1, y1 at VCM + 0.1 V
     - XM4, y1 at VCM + 0.1 V
     - XMT2, y3 at VCM - 0.1 V
   * - ddcc_loop.pm_deg
     - 78.0
     - 78.1
     - 75.1
   * - ddcc_loop.gain150_ratio
     - 0.852
     - 0.700
     - 0.907
   * - ac.fo_mhz
     - 1.536
     - 1.244
     - 1.958
   * - ac.q
     - 0.974
     - 0.963
     - 0.980
   * - ac.hp_peak_db
     - 2.01
     - 2.66
     - 2.28
   * - ac.hp_pass_db
     - +0.94
     - +0.11
     - +2.24
   * - ac.lp_pass_db
     - -0.12
     - -0.11
     - -0.14
   * - ac.lp_stop_db
     - -31.3
     - -31.4
     - -29.6
   * - ac.hp_stop_db
     - -53.1
     - -53.9
     - -51.2
   * - ac.bp_peak_db
     - -0.63
     - -0.79
     - -0.49

Commands, with attempt 3 and the redrawn cells::

  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ss_cold
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner ff_hot
  signoff sim signoff/wakebiquad.toml ddcc_loop --corner tt
  signoff sim signoff/wakebiquad.toml ac --corner tt
  signoff sim signoff/wakebiquad.toml ac --corner ff_hot
  signoff sim signoff/wakebiquad.toml ac --corner ss_cold

The ddcc_loop runs at ss_cold and ff_hot were repeated with `--out` to a
scratch folder for their margin vectors and gave the same figures. The
headroom row is met at every corner, within 1.1 mV of the schematic and
with the same least devices. gain150_ratio at ss_cold is 0.700, at its
limit.

The hp_peak row is missed at ss_cold, with 2.66 dB against 2.3 dB. The
drawn core before the change gave hp_peak of 1.41, 2.13 and 1.60 dB at tt,
ss_cold and ff_hot, HP at 10 fo of +0.25 dB at tt and phase margins of
80.7, 81.6 and 77.4 deg (Results section of the README). The compensation
was not resized.

The rise comes with the wider pair cascodes. On the schematics at
ss_cold, hp_peak is 1.19 dB before any change, 1.17 dB with attempt 2 and
1.51 dB with attempt 3 (`signoff sim signoff/wakebiquad.toml ac --corner
ss_cold --schematic`, run in copies of the tree at the starting point, with
attempt 2 and with attempt 3). In the copy with
attempt 2, drawn with the same layout edits less the pair cascodes and their
replicas, the same ac and ddcc_loop commands without `--schematic` give
hp_peak of 1.49, 2.13 and 1.74 dB at tt, ss_cold and ff_hot, HP at 10 fo of
+0.35 dB at tt, and headroom of 9.9 and 14.6 mV at ss_cold and ff_hot
(ddcc_loop not run at tt). The drawn cascodes
add the rest, since their drains and tracks load out and mir. The wiring
that `signoff extract signoff/ddcc.toml` gives on out and mir is 130 and
119 fF before the change, 136 and 122 fF with attempt 2 drawn, and 146 and
132 fF with attempt 3 drawn.
