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
