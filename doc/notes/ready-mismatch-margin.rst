READY lost to mismatch at ss_cold
=================================

READY compared the replica current IRPL with 0.97 of ICHK. Over 30 mismatch
samples at ss_cold of the tone-off wake run (wake_ready bench, fixed seeds,
drawn core), sample 24 gave no READY rise after either release that must
reach it, while the macro drew its full current. The other 29 gave READY
1.19 to 1.86 us after release and margins over the bias current of 0.33 to
1.01 us. Without mismatch the wake bench gave READY 1.46 us after release
there (signoff run at 4d539df).

Cause
-----

The settled ratio that the comparator sees is set by three chains of
current mirrors: the IREF and ICHK sinks of bias_ref, the IREF mirror, VBN
diode and replica sink of bias_dist, and the check, replica and decision
mirrors of ready_det. The threshold lay 1.6 sigma of its mismatch below the
ratio at ss_cold, where the devices have their least overdrive, so about
one die in 20 could never report READY. The earlier sizing of ready_det
took about 1% of sigma for its own mirrors alone; they gave 2.5%, and the
other two blocks 4.2%.

Sensitivity
-----------

An .op deck of the bias_ref, bias_dist and ready_det schematics, with the
decision node split into its check side (XMP2) and its replica side (XMN2)
and both held at half the supply, gives the ratio as the comparator sees
it, r = (XMP2 width over XMP1 width) times I(XMN2) over I(XMP2). READY can
rise only where r exceeds that width ratio. A source in the gate of each
device raised its threshold by 1 mV, one device at a time (outside CI).
The threshold sigma of each device is A over the square root of its gate
area, with the kit's coefficients of 3.36 mV um for nfet_01v8 and 10.89 for
pfet_01v8_lvt (the combined models). At ss_cold, before the change:

.. list-table::
   :header-rows: 1

   * - Device
     - W/L
     - Ratio per mV
     - Threshold sigma
     - Ratio sigma
   * - bias_ref XMO1, IREF sink, nfet_01v8
     - 4/2
     - -1.18%
     - 1.19 mV
     - 1.40%
   * - bias_ref XMO2, ICHK sink, nfet_01v8
     - 4/2
     - +1.24%
     - 1.19 mV
     - 1.47%
   * - bias_dist XMPI, IREF diode, pfet_01v8_lvt
     - 16/4
     - +0.80%
     - 1.36 mV
     - 1.08%
   * - bias_dist XMPN, VBN feed, pfet_01v8_lvt
     - 16/4
     - -0.80%
     - 1.36 mV
     - 1.09%
   * - bias_dist XMNN, VBN diode, nfet_01v8
     - 8/0.9
     - +1.94%
     - 1.25 mV
     - 2.43%
   * - bias_dist XMNR, replica sink, nfet_01v8
     - 8.4/0.9
     - -1.93%
     - 1.22 mV
     - 2.35%
   * - ready_det XMP1, check diode, pfet_01v8_lvt
     - 20/4
     - -0.92%
     - 1.22 mV
     - 1.12%
   * - ready_det XMP2, check copy, pfet_01v8_lvt
     - 19.4/4
     - +0.94%
     - 1.24 mV
     - 1.16%
   * - ready_det XMP3, replica diode, pfet_01v8_lvt
     - 20/4
     - +0.90%
     - 1.22 mV
     - 1.09%
   * - ready_det XMP4, replica copy, pfet_01v8_lvt
     - 20/4
     - -0.91%
     - 1.22 mV
     - 1.10%
   * - ready_det XMN1, decision diode, nfet_01v8
     - 10/4
     - +1.37%
     - 0.53 mV
     - 0.73%
   * - ready_det XMN2, decision copy, nfet_01v8
     - 10/4
     - -1.36%
     - 0.53 mV
     - 0.72%

The sum gives a ratio sigma of 4.89% (0.052) about r = 1.054, against a
threshold of 0.97: 1.6 sigma. The same sum gives 3.76% at tt (3.1 sigma)
and 3.03% at ff_hot (4.4 sigma), where the ratio is 1.096 and 1.118 and the
overdrive is higher. The other devices of the three blocks carry neither
chain's settled current, or carry both alike (the reference core and the
headers), and were not stepped. A mismatch run of the same .op deck over 300 seeds at ss_cold gave a
sigma of 4.34% about a mean of 1.053, with 14 samples under 0.97.

Fix
---

The threshold goes down to 0.85 ICHK (XMP2 at 0.85 of XMP1), and the
comparator's mirrors grow: the four PMOS to W/L 30/6 (2.25 times the area
at the same W/L, so ICHK and IRPL still sit 0.58 V up at ss_cold) and the
NMOS pair to 20/8 (four times). Their share of sigma falls from 2.5% to
1.6%. With them the ratio is 1.054, 1.093 and 1.114 at ss_cold, tt and
ff_hot, and its sigma 4.53% (0.048), 3.51% and 2.85%, so the threshold lies
4.3, 6.3 and 8.3 sigma below the ratio. The mismatch run of the .op deck
gives a sigma of 4.07% at ss_cold over 300 seeds, a least ratio of 0.925,
and no sample under 0.85 (4.7 sigma of that run).

Since the threshold is now crossed where IRPL still rises steeply, READY
comes earlier and its spread over samples shrinks; the replica in
bias_dist still settles after every bias line (601 to 1074 ns after the
last, `signoff run signoff/bias_dist.toml`, unchanged), and READY still
follows the bias current. The ICHK node comes within 5 mV of its settled
voltage 0.15 us after release at ss_cold, well inside the 0.5 us blanking.

Tried
-----

- Standard-threshold PMOS at W/L 20/4 in ready_det: their Vsg put ICHK and
  IRPL at 0.15 V at ss_cold, with the ICHK sink at the edge of saturation,
  for a ratio sigma of 4.49%. Not kept.
- XMO1 and XMO2 of bias_ref as two series pairs of W/L 4/2 units (four
  times the area, half their share of sigma): their current fell by 7% at
  ss_cold and 9% at tt, and at L = 4 um with W/L 2 it rose by 29% at
  ss_cold. Either moves the whole bias and the conveyors' headroom along
  with IREF. Not kept.
- bias_dist gives 3.7% of the 4.5%. Its VBN diode sets every conveyor sink
  and is left as drawn; its replica sink at four times the area would take
  the sum only from 4.5 to about 4.0% by the table, and was not drawn.

Result
------

The wake_ready bench at ss_cold over the same 30 samples:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Samples without READY
     - READY after release
     - Margin over the bias current
   * - threshold 0.97, mirrors 20/4 and 10/4
     - 1 (sample 24)
     - 1.19 to 1.86 us
     - 0.33 to 1.01 us
   * - threshold 0.85, mirrors 30/6 and 20/8
     - 0
     - 1.12 to 1.35 us
     - 0.29 to 0.52 us

The first row is from `signoff sim signoff/wakebiquad.toml wake_ready
--corner ss_cold --samples 30` at commit 121d9e5, the second from `signoff
sim signoff/wakebiquad.toml wake wake_ready release --corner
tt,ss_cold,ff_hot` at a59d325, both on the drawn core. At tt and ff_hot the
second run gave READY in every sample, 0.87 to 0.99 and 0.67 to 0.74 us
after release, with margins of 0.23 to 0.37 and 0.34 to 0.45 us.

Without mismatch, in the same run, the wake bench gives READY 0.95, 1.29
and 0.70 us after release at tt, ss_cold and ff_hot (1.03, 1.46 and 0.75 us
in the signoff run at 4d539df), with margins of 0.32, 0.40 and 0.36 us over
the bias current (0.42, 0.60 and 0.48 us). BP settles as before, after
1.22, 1.76 and 1.17 us, and the release bench gives the same kick of 1.7,
2.2 and 4.8 mV, since nothing in the filter or its bias changed. The READY
mismatch record in doc/attempts/ keeps the 30-sample runs and the cost of
the 300-sample run, which has not been made.
