Conveyor for dynamic range
==========================

The macro's dynamic range is the 1% THD amplitude in rms over the integrated
BP noise. On the drawn core at 56b587d it was 51 to 53 dB: 194 to 267 uVrms of
noise by the model and 1% THD near 245, 320 and 270 mVpp at ss_cold, tt and
ff_hot. The aims are 135 uVrms at every corner and 1% THD at 300 mVpp or
more, within 1.2 mA at tt.

The model's split by device class (BP noise record in doc/attempts/) showed
that half of the noise power came from the reference chain through the x
standing source, and most of the rest from the pairs and the mirror (x
noise) and the drivers and sources (z noise). The pairs' share falls only
with more pair gm, which the compensation bounds (three recorded attempts
in the same record), so this change takes the reference chain out and
leaves the first stage as it is.

Change
------

- Source gate filter. XRF (600 kOhm, res_high_po 0.35 x 560 um) and XCF
  (2 pF MIM to vddg) put the gates of the x and z standing sources behind a
  130 kHz low-pass from the standing diode. The sources' own gate
  capacitance is bootstrapped by their degeneration, so the MIM is needed.
  XMF (nfet_01v8, gate pdh) shorts the resistor until PDB rises, so the gates
  settle with the bias lines during the hold and the release timing does
  not change. After PDB the node carries no DC current, so it adds no
  offset.
- Source degeneration 6 kOhm (was 4 kOhm), and the standing diode's
  resistor 30 kOhm to keep the one-to-five ratio. The drop is 0.51 V at
  ff_hot, which leaves 0.3 V for the source with x at VCM plus 0.175 V.
- Cascode bias diode XMQ at half a pair device (W/L 5/5, was 10/5) with Rq
  12 kOhm (was 24.3 kOhm). At 10 uA its overdrive is a pair device's at
  20 uA, so the pair Vds follows the pairs' own overdrive over the corners,
  and the smaller I Rq, which spreads three times with IREF, lifts the pair
  drains less into the out side's room at ff_hot.
- Pair cascodes W = 40 um (was 20), for a lower Vgs when one side of a pair
  takes the whole tail at 175 mV.

The drivers stay at 2.5 kOhm. At 3.5 kOhm the schematic's LP gain at 10 fo
rose by 1.6 dB, which the drawn core, 4.7 dB worse than its schematic at
56b587d, cannot spare under the -30 dB row.

Predicted figures
-----------------

From the schematic (`signoff sim signoff/wakebiquad.toml ac thd ddcc_loop
model offset --schematic`, 2026-12-25), beside the schematic at 56b587d:

.. list-table::
   :header-rows: 1

   * - Figure
     - 56b587d
     - This change
   * - BP noise, model, ss_cold / tt / ff_hot (uVrms)
     - 179 / 219 / 248
     - 143 / 176 / 206
   * - BP THD at 300 mVpp, ss_cold / tt / ff_hot (%)
     - 1.82 / 0.93 / 1.31
     - 1.95 / 0.96 / 1.32
   * - 1% THD amplitude at ss_cold, from the 300 mVpp THD (mVpp)
     - 222
     - 215
   * - Least Vds - Vdsat at VCM plus and minus 0.175 V, ss_cold / tt / ff_hot (mV)
     - -28.5 / -11.3 / -79.2
     - -21.2 / -4.1 / -60.2
   * - LP offset, signed sigma over 30 samples at tt (mV)
     - 5.0 (drawn)
     - 4.9
   * - Conveyor supply current at tt (uA)
     - 196
     - 194

The drawn core adds track capacitance and coupling to out, mir and X, which
on 56b587d raised the model's noise by 8% and lowered fo by 2.3%, so the
drawn figures are expected near 155, 190 and 225 uVrms. The noise target of
135 uVrms and the 300 mVpp THD row are not met by this change. At ss_cold
the pairs lose their linear range (incremental gain 0.70 of its small-signal
value at 150 mV), and at ff_hot the tail drops out of saturation when y falls
175 mV, so more pair current, which gave 0.79% at ss_cold, raised THD at
ff_hot to 1.50% (THD sweep of the attempts in the BP noise record). Both
stay in signoff/pending with their best figures.

LP offset sensitivity
---------------------

A 1 mV gate offset on one device of every conveyor moved LP as below (.op of
the macro at tt on the schematic, sources added to a copy of ddcc). The
device sigma is the kit's threshold coefficient over the root of the gate
area. The LP sigma of a class treats the three conveyors' shares as equal
and adds the class's devices in power.

.. list-table::
   :header-rows: 1

   * - Class
     - LP shift per mV, three conveyors
     - Device sigma
     - LP sigma of the class
   * - pair devices, nfet_01v8_lvt 10/5, four a conveyor
     - 2.71 mV
     - 0.78 mV
     - 2.4 mV
   * - mirror devices, pfet_01v8_lvt 48/1, two
     - 2.67 mV
     - 1.73 mV
     - 3.8 mV
   * - drivers, nfet_01v8 24/2, two
     - 5.74 mV
     - 0.49 mV
     - 2.3 mV
   * - standing sources, pfet_01v8 80/2, two
     - 3.02 mV
     - 0.47 mV
     - 1.2 mV
   * - cascode diode, pair cascode, tail
     - under 0.05 mV
     -
     - under 0.1 mV

The sum is 5.2 mV, against 4.9 mV measured, under the 7 mV aim. The change
touches only the sources, whose share falls with the larger degeneration.

Review
------

Cases from the review of this note are in the design review table (E1 and
on), with the run that covers each.
