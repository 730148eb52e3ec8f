BP noise
========

The stretch row bp_noise asks for at most 150 uVrms of BP noise from 10 kHz
to 10 MHz, a .noise estimate carried by the model. We aim at 135 uVrms at
every corner, 10% under it, sized at ff_hot. On the drawn core at 56b587d the
model gave 194, 237 and 267 uVrms at ss_cold, tt and ff_hot.

Split by device class
---------------------

The model now prints each class's share of BP noise (class_*_uvrms), its x
noise referred to y at 1 MHz (class_*_en_y_nv) and its own z current noise
at 1 MHz (class_*_in_own_pa). A class's share is its x and own z spectra
carried through the same node equations as the total, and the shares add in
power to within 5% of the total. The split below is from

    signoff sim signoff/wakebiquad.toml model --corner tt,ff_hot

on the drawn core at 56b587d with the class split added (2026-12-25).

.. list-table::
   :header-rows: 1

   * - Class
     - tt (uVrms)
     - ff_hot (uVrms)
     - x noise at y, tt (nV/rtHz)
     - own z noise, tt (pA/rtHz)
   * - bias_ref (the reference core)
     - 146
     - 157
     - 25.4
     - 0
   * - pairs
     - 107
     - 126
     - 29.9
     - 0
   * - drivers with their resistors
     - 97
     - 111
     - 1.2
     - 3.85
   * - bias_dist
     - 81
     - 95
     - 9.6
     - 0
   * - standing diode with its resistor and XMRN
     - 62
     - 74
     - 7.3
     - 0
   * - x and z sources with their resistors
     - 59
     - 68
     - 0.7
     - 2.32
   * - mirror resistors
     - 53
     - 64
     - 14.9
     - 0
   * - four filter resistors
     - 36
     - 42
     -
     -
   * - mirror devices
     - 33
     - 42
     - 9.3
     - 0
   * - compensation resistor
     - 13
     - 13
     - 0.8
     - 0
   * - tails
     - 12
     - 14
     - 0.9
     - 0.09
   * - pair cascodes, cascode bias, mirror cascodes, driver cascodes
     - 2 each
     - 2 each
     - under 0.6
     - under 0.06

The reference chain (bias_ref, bias_dist and the standing diode) carries
half of the noise power. An ac run of the noise deck with a source in each
bias line at the conveyor showed the path: VBN reaches x with a gain of 0.41
at 1 MHz, 0.27 of it through XMRN. XMRN's current noise is copied five times
into the x standing source, and the follower's output impedance at 1 MHz,
about 340 Ohm with its 11 MHz unity-gain frequency, turns it into x noise.
The z source carries the same current and cancels it in z. Of the rest, the
pairs set the x noise and the drivers and sources set the z noise.

Attempts
--------

Each was run on the schematic with `signoff sim signoff/wakebiquad.toml ac
thd ddcc_loop model --corner ss_cold,tt,ff_hot --schematic`, on a copy of
ddcc, on 2026-12-25. The schematic of 56b587d gives 179, 219 and 248 uVrms,
and on it HP at 10 fo is already -2.7 dB and fo at ff_hot 2.007 MHz, both of
which the drawn core meets (-0.73 dB, 1.957 MHz), so each attempt is
compared with that schematic.

1. More pair gm at the same Miller capacitor. Pairs W/L 8 (20/2.5) at 40 uA
   a device, tails nine units, mirror twice as wide with half the
   degeneration, sources 6 kOhm, drivers 5 kOhm and a 300 kOhm resistor in
   series with the source gates. Noise 106, 119 and 133 uVrms, but the
   follower's unity gain rose from 11 to 22 MHz and the filter rang at 19 to
   25 MHz (BP THD at 200 mVpp 3.2% at ss_cold, 2.1% at tt). Headroom at
   plus and minus 0.175 V fell to -98 mV. The series resistor alone did not
   filter the gates: their capacitance is bootstrapped by the degeneration.
   W/L 4 (14/3.5) at 40 uA with the filter given a 2 pF MIM gave 121, 135
   and 153 uVrms, with HP peaking 9.4 to 11.6 dB.
2. More pair gm with the Miller capacitor scaled to keep the unity-gain
   frequency. W/L 4 at 40 uA with 2.2 to 2.3 pF gave 101 to 111, 120 to 130
   and 137 to 145 uVrms, but Q fell to 0.76 to 0.77, BP peak gain to -3.1 dB
   and HP at 10 fo to -3.4 to -5.6 dB. The conveyor copies its Miller
   current into z, so a larger capacitor damps the filter and feeds x back
   into A at high frequency. W/L 4 at 30 uA with 1.3 or 1.5 pF (108 to 110,
   129 to 132, 149 to 151 uVrms) still peaked HP by 2.2 to 5.4 dB and held
   BP peak gain near -2 dB.
3. Shorter pairs to cut the coupling through node D that peaks HP. W/L 4 at
   L = 2.5 um and 40 uA, 1.15 or 1.4 pF, drivers back at 2.5 kOhm: 119 to
   122, 143 to 146, 163 to 167 uVrms, HP peaking 1.3 to 3.5 dB, HP at 10 fo
   -2.4 to -3.4 dB and BP peak gain -1.1 to -1.6 dB.

4. The reference chain taken out of the x noise, with the first stage as
   it is. The sources' gates behind 600 kOhm and a 2 pF MIM (130 kHz),
   shorted until PDB, with 6 kOhm sources: 143, 176 and 206 uVrms, the
   filter rows as on the schematic of 56b587d. Or XMRN's gate behind
   600 kOhm and 1 pF from VBN, shorted until PDB, with 4 kOhm sources: 150,
   185 and 217 uVrms. Both broke the release. The release bench gave a kick
   of 28 mV (source gates) and 40 mV (XMRN's gate) at ss_cold, against 2.1 mV
   on the same schematic without the filter, and with the source-gate filter
   BP settled 5.4 us after release at ss_cold and READY came 2.6 us before
   the supply current was within 5%. At release XCF starts at vddg and only
   XMRN's 5.5 uA discharges it, so the sources are nearly off when PDB
   rises, and the rest relaxes through the 600 kOhm with a 1.5 us time
   constant. The XMRN-gate form's kick was not traced to one cause.

Kept
----

None of the four. The source-gate filter was carried furthest. With a
charge path through the hold (until PDB, a diode of a source's size with
4 kOhm and a sink of five VBN units join pref through switches on pdh, so
the node charges six times faster at its final voltage), the schematic gave
146, 179 and 209 uVrms, BP settled 1.60 us after release at ss_cold as
without the filter, and a release kick of 3.6, 4.8 and 6.9 mV. Drawn, it
gave 214 uVrms at ff_hot, but the supply current came out of the hold 2.5 to
4% high, and READY's own switching then crossed the 5% band, so
ready_after_bias fell to -0.01 us at ff_hot with 600 or 197 kOhm (note on
READY before the source gate filter settles). It is not built, and the
built conveyor carries only the cascode bias change of the headroom record.
On the drawn core the model gives 197, 241 and 271 uVrms at ss_cold, tt and
ff_hot (bench model at ba6af6c).

Analysis
--------

The pairs and the mirror's noise current set the x noise, and only more
pair gm lowers them, but the compensation bounds the gm. HP peaking through
node D grows quickly once the follower's unity-gain frequency passes about
11 MHz, and a larger Miller capacitor to hold it there is copied into z,
where it damps Q, lowers BP gain and leaks x into A above fo. The drivers'
and sources' current noise, 4kT/R for their degeneration, sets the z noise,
and their drop is bounded by headroom at ff_hot, where the bias current is
1.7 times typical, while more driver degeneration lowers the second stage's
gm and costs LP stop-band rejection. The 135 uVrms target therefore waits
for the compensation that z does not copy (the exact-Q work in the plan's
order), which lifts both limits, and the reference chain's share for a
filter that leaves the hold at its final value on the drawn core. The row
stays in signoff/pending with the figure of the built design.
