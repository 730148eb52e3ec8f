LP offset
=========

The specification's limit is 20 mV at LP over the 30-sample mismatch run,
before any trim. The kept design gave 61.1 mV worst and 22.8 mV signed sigma
at tt (offset bench, 30 fixed-seed samples), and the same within 1 mV at
ss_cold and ff_hot. The z-hold logic added devices to bias_dist and ddcc but
none in the offset path, and with it the same bench gives 43.3 mV worst and
19.5 mV signed sigma at tt, 45.6 mV at ss_cold and 42.8 mV at ff_hot. The
design without it still gives 61.1 mV on the same bench, so we take the two
sets as different draws from one spread (a sigma from 30 samples is known to
about 13%), and a worst near 60 mV must still be expected.

Analysis
--------

LP - VCM = Vos1 + Vos2 + Vos3 + R2 Ios1 + R3 Ios2 + R1 Ios3. A 1 mV step on
one device type in all three conveyors (offset bench at tt, gate sources
added to a copy of ddcc) moved LP by these amounts, per conveyor:

.. list-table::
   :header-rows: 1

   * - Device
     - LP shift per mV
     - Threshold sigma (kit)
     - LP sigma, one device
   * - x or z sink, nfet_01v8 W/L 20/1
     - 5.7 mV
     - 0.76 mV
     - 4.3 mV
   * - x or z driver, pfet_01v8_lvt W/L 60/1
     - 4.4 mV
     - 1.41 mV
     - 6.2 mV
   * - mirror device, pfet_01v8_lvt W/L 48/1
     - 2.6 mV
     - 1.57 mV
     - 4.1 mV
   * - pair device, nfet_01v8_lvt W/L 10/5
     - 0.9 mV
     - 0.77 mV
     - 0.7 mV

The threshold sigmas use the kit's mismatch coefficients (3.36 mV um for
nfet_01v8, 5.46 for nfet_01v8_lvt and 10.9 for pfet_01v8_lvt, from the kit's
global model parameters). The sum over three conveyors is 21 mV, close to the
22.8 mV measured. The pfet_01v8_lvt, whose coefficient is nearly twice the
plan's assumption, carries two thirds of it. A standard-threshold PMOS would
halve that, but it needs about 1.2 V of Vsg at ss_cold, which leaves the
input pairs no room (finding R1 of the design review).

Attempts
--------

Each was run with the offset bench at tt, 30 samples, on a copy of ddcc.

1. Sinks at W/L 40/2, then 80/4 (four and sixteen times the area at the same
   W/L): sigma 21.8 mV, then 20.7 mV, worst 55 and 51 mV. The sinks were a
   fifth of the variance.
2. Source degeneration of the mirror (2.5 and 5 kOhm) and the drivers (2 and
   4 kOhm) with res_high_po, on top of attempt 1: the first stage ran out of
   headroom (ddcc_loop least Vds - Vdsat of -90 mV at tt and -216 mV at
   ss_cold) and the follower lost its loop gain, so no offset run was made.
3. Drivers at W/L 120/2 and mirror at 96/2 (four times the area), with the
   long sinks: sigma 12.5 mV, worst 34.4 mV. The extra gate capacitance on
   the first-stage output cut the follower's unity-gain frequency from 46 to
   21 MHz at 45.7 degrees, and Rz fell to 248 kOhm, under the 300 kOhm budget.

None of the three reaches 20 mV, and the third already breaks the bandwidth
and Rz budgets, so the kept design is the one above. The row stays open in
signoff/pending. Closing it needs a change of topology (for example a z copy
taken from the x current through one matched mirror, or a DC loop on LP),
which goes through a design review first.

Changed conveyor
----------------

The conveyor offset design note gives the change: degenerated nfet_01v8 x
and z drivers under pfet_01v8 standing sources, a degenerated and cascoded
mirror, and cascodes on the pair drains. The simulations use the kit's
combined continuous models, in which the pfet_01v8_lvt threshold mismatch is
one coefficient, 10.89 mV um, for every W and L, so it holds for each
pfet_01v8_lvt of the conveyor (the mirror at W/L 48/1, its cascodes at
48/0.5 and the cascode bias sources at 4/1). The kit's binned library gives
13.89, 9.79 and 10.89 mV um for its three geometry bins. The res_high_po
sheet resistance is varied by the same mismatch run, by 2.06% um over
sqrt(W L) for each resistor, so the degeneration resistors' own spread is in
every mismatch figure below.

A 1 mV gate step on one device class in all three conveyors, or a 1% step in
one resistor class, moved LP by these amounts (offset bench at tt, nominal
models, steps added to a copy of ddcc, outside CI):

.. list-table::
   :header-rows: 1

   * - Device class
     - LP shift, three conveyors
     - Hand estimate
   * - pair, nfet_01v8_lvt 10/5
     - 0.895 mV per mV
     - 1.0
   * - pair cascode, nfet_01v8_lvt 20/1
     - 0.024 mV per mV
     - under 0.1
   * - mirror, pfet_01v8_lvt 48/1
     - 0.96 mV per mV
     - 1.24
   * - mirror cascode, pfet_01v8_lvt 48/0.5
     - 0.037 mV per mV
     - under 0.1
   * - x or z source, pfet_01v8 80/2
     - 1.34 mV per mV
     - 1.62
   * - x or z driver, nfet_01v8 24/2
     - 1.89 mV per mV
     - 2.25
   * - driver cascode, nfet_01v8 10/0.5
     - 0.015 mV per mV
     - under 0.1
   * - driver resistor, 2.5 kOhm
     - 2.54 mV per %
     - 2.6
   * - source resistor, 4 kOhm
     - 2.95 mV per %
     - 3.0
   * - mirror resistor, 3.75 kOhm
     - 1.61 mV per %
     - 1.7
   * - bias devices
     - at most 0.006 mV per mV
     -

With the kit's coefficients the table predicts a signed sigma of about
5.7 mV at tt. The mirror term fell from 2.6 to 0.96 mV per mV (2.7 times)
and the x-to-z terms from 5.7 (sinks) and 4.4 (drivers) to 1.34 and 1.89,
on devices whose coefficients are two to three times smaller.

Offset bench results on the changed conveyor (fixed seed):

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Signed sigma
     - Mean
     - Worst
   * - tt, `signoff run` in CI
     - 30
     - 6.21 mV
     - -1.19 mV
     - 11.85 mV
   * - ss_cold
     - 30
     - 5.91 mV
     - +2.39 mV
     - 14.63 mV
   * - ff_hot
     - 30
     - 6.62 mV
     - -4.47 mV
     - 16.57 mV
   * - tt, `make offset-long`
     - 300
     - 5.48 mV
     - -1.34 mV
     - 16.98 mV

All four runs are on the final circuit of 2026-12-25. The tt row is from
`signoff run signoff/wakebiquad.toml` as run by .ci/run, the ss_cold and
ff_hot rows from `signoff sim signoff/wakebiquad.toml offset --corner
ss_cold,ff_hot`, and the last from `make offset-long` (`signoff sim
signoff/wakebiquad.toml offset --corner tt --samples 300`). An earlier draw
on the same conveyor, before the start-up pull-up of bias_ref gained a
device and so shifted the draw, gave 4.15, 3.82 and 4.51 mV of sigma over 30
samples. No sample of the 300 exceeds the specification's 20 mV, and the
300-sample sigma agrees with the 5.7 mV predicted from the table. With that
spread a 30-sample run exceeds 20 mV about one time in 90. The row is met at
every signoff corner, so it leaves the pending list.

On the drawn core, with ddcc and bias_dist simulated from their extracted
layouts and the compensation resized for them, the 30-sample runs give a
signed sigma of 5.11, 4.67 and 5.54 mV, means of -2.33, +1.15 and -5.76 mV
and worst samples of 12.24, 10.00 and 16.12 mV at tt, ss_cold and ff_hot
(`signoff run signoff/wakebiquad.toml` for tt and `signoff sim
signoff/wakebiquad.toml offset --corner ss_cold,ff_hot`, 2026-12-25). The
mean at ff_hot is the drawn conveyor's own systematic offset there.

Conveyor for dynamic range
--------------------------

With the cascode bias change and the common-centroid redraw, the signoff
run at 56e61a2 gives a signed sigma of 4.9 mV over the 30 samples at tt on
the drawn core, with a mean of -2.0 mV and a worst of 11.5 mV. `make
offset-long` was started at ca00690 on 2026-12-25 and stopped after 42 of
its 300 samples for want of time: over those 42 the signed sigma is 4.5 mV,
the mean -1.5 mV and the worst 11.5 mV. The 300-sample figure for this
conveyor is not yet measured.
