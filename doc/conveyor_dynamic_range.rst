Conveyor for dynamic range
==========================

The macro's dynamic range is the 1% THD amplitude in rms over the integrated
BP noise. On the drawn core at 56b587d it was 51 to 53 dB: 194 to 267 uVrms of
noise by the model and 1% THD near 245, 320 and 270 mVpp at ss_cold, tt and
ff_hot. The aims were 135 uVrms at every corner and 1% THD at 300 mVpp or
more, within 1.2 mA at tt. The built conveyor takes a little off the
headroom shortfall and meets neither aim. What
was learned, what was tried and why each attempt stopped are in the BP
noise record and the headroom and 300 mVpp THD record in doc/attempts/.

Noise
-----

The model's split by device class showed that half of the noise power came
from the reference chain. XMRN copies VBN's noise five times into the x
standing source, and the follower's output impedance at 1 MHz (about
340 Ohm) turns it into x noise. The rest is the pairs and the mirror (x
noise) and the drivers and sources (z noise).

A low-pass on the sources' gates (a resistor and a MIM to vddg, shorted
until PDB) takes the reference chain out. The sources' own gate capacitance
is bootstrapped by their degeneration and does not filter, so the MIM is
needed. The review of this note (case E1) showed that XMRN's current alone
cannot discharge the MIM before PDB at ss_cold, which the schematic
confirmed, and a charge path through the hold (a diode of a source's size
and a sink of five VBN units on pdh switches) mended that on the schematic:
146, 179 and 209 uVrms, with the release as before. On the drawn core,
though, the supply current came out of the hold 2.5 to 4% high, and READY's
own switching then crossed the 5% band, so ready_after_bias fell to
-0.01 us at ff_hot. The filter is therefore not built (note on READY before
the source gate filter settles).

The other levers were tried and are recorded:

- More pair gm lowered the noise to 133 to 153 uVrms at ff_hot, but the
  conveyor copies its Miller current into z. With the same capacitor the
  follower's unity gain passed 11 MHz and HP peaked through node D, and a
  larger capacitor damped Q, lowered BP gain and fed x back into A above fo.
- The z noise is 4kT/R of the drivers' and sources' degeneration. More
  driver degeneration costs LP stop-band rejection on the drawn core, and
  6 kOhm sources would leave the sources 0.1 V of Vsd at ff devices, 85 C
  and 1.62 V (case E2, by hand).

Headroom and THD at 300 mVpp
----------------------------

For headroom the cascode bias changed:

- The cascode bias diode XMQ is half a pair device (W/L 5/5, was 10/5), with
  Rq 12 kOhm (was 24.3 kOhm). At 10 uA its overdrive is a pair device's at
  20 uA, so the pair Vds follows the pairs' own overdrive over the corners,
  and the smaller I Rq, which spreads three times with IREF, lifts the pair
  drains less into the out side's room at ff_hot.
- The pair cascodes are 40 um wide (was 20), for a lower Vgs when one side
  of a pair takes most of the tail.

On the schematic the least margin at y = VCM plus and minus 0.175 V went
from -28.5, -11.3 and -79.2 mV to -20.9, -4.1 and -60.2 mV at ss_cold, tt
and ff_hot (`signoff sim signoff/wakebiquad.toml ddcc_loop --schematic`,
2026-12-25), with every other schematic figure within a few tenths of a
percent. The rest of the gap is the tail at ff_hot and the pairs' linear
range at ss_cold, which the same stack cannot hold together under the
constant-gm bias (the record gives the analysis and two changes that
would).

Layout
------

ddcc is redrawn with the new cascode bias, and its x and z drivers, x and z
standing sources and mirror are now common centroid
(A B B A A B B A), as the input quad is (Layout record in doc/).

Predicted figures
-----------------

From the schematic of the built conveyor (`signoff sim
signoff/wakebiquad.toml ac thd ddcc_loop model supply release noise
--schematic`, 2026-12-25), beside the schematic of 56b587d run the same way:

.. list-table::
   :header-rows: 1

   * - Figure
     - 56b587d
     - Built
   * - BP noise by the model at ff_hot (uVrms)
     - 248
     - 252
   * - 1% THD amplitude at ss_cold, from THD at 300 mVpp (mVpp)
     - 222
     - 217
   * - Least Vds - Vdsat at VCM plus and minus 0.175 V, ss_cold (mV)
     - -28.5
     - -21.7
   * - Active supply current at tt (mA)
     - 0.69
     - 0.69

The LP offset over 30 samples on the drawn core is in the datasheet, and
the table below predicts a signed sigma of 5.3 to 5.7 mV.

LP offset sensitivity
---------------------

A 1 mV gate offset on one device of every conveyor moved LP as below (.op of
the macro at tt on the schematic, sources added to a copy of ddcc). The
device sigma is the kit's threshold coefficient over the root of the gate
area (12 mV um taken for pfet_01v8_lvt). The LP sigma of a class treats the
three conveyors' shares as equal and adds the class's devices in power.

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
     - 5.77 mV
     - 0.49 mV
     - 2.3 mV
   * - standing sources, pfet_01v8 80/2, two
     - 4.07 mV
     - 0.47 mV
     - 1.6 mV
   * - cascode diode, pair cascode, tail
     - under 0.05 mV
     -
     - under 0.1 mV

The devices give 5.3 mV. The degeneration resistors' mismatch, left out of
the table, adds about 0.5 to 0.6 mV each for the four x and z resistors by
hand (case E5), for about 5.7 mV in all. The cascode bias change does not
enter. The 30-sample offset run gives the measured figure (datasheet).
