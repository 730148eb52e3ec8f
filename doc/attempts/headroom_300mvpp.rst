DDCC headroom and THD at 300 mVpp
=================================

The project row ddcc_headroom now takes the least Vds - Vdsat of one
conveyor's tails, pairs, cascodes and mirror with y at VCM plus and minus
0.175 V, the swing of a 300 mVpp tone (the plan's case M3), and the row
thd_300mvpp holds BP THD for that tone at 1%. Neither is met. The schematic
of 56b587d gives -28.5, -11.3 and -79.2 mV and 1.82, 0.93 and 1.31% at
ss_cold, tt and ff_hot.

Where the margin goes
---------------------

- ss_cold, y1 at VCM plus 0.175 V. The pair device that takes the whole tail
  (M1, and M4 on the x side) drops into triode by 25 to 28 mV. Its Vds is
  the cascode diode's Vgs plus I Rq less the pair cascode's Vgs, and I Rq is
  only 0.13 V at ss_cold, where IREF is 0.55 of typical.
- ff_hot, y3 at VCM plus 0.175 V. out falls to hand the driver less current,
  and the out-side pair cascode loses 79 mV, since I Rq is 0.41 V there.
- ff_hot, y3 at VCM minus 0.175 V. The tail node follows y3 down and the
  tail loses 20 mV, at 1.7 times its typical current.
- THD at 300 mVpp follows the pairs' linear range at ss_cold (incremental
  gain 0.71 of its small-signal value at 150 mV differential) and the tail's
  headroom at ff_hot.

Attempts
--------

Each was run on the schematic with `signoff sim signoff/wakebiquad.toml ac
thd ddcc_loop --corner ss_cold,tt,ff_hot --schematic` on a copy of ddcc
(2026-12-25). Margins are at ss_cold, tt and ff_hot, in mV.

1. Cascode bias. A weaker diode (W/L 1.5 and 1 at L = 5 um), pair cascodes at
   W = 40 um, and the diode at W/L 1 or 0.5 with Rq cut to 12, 8 or 3 kOhm.
   The diode at W/L 1 with Rq 12 kOhm and 40 um cascodes gave -20.9, -4.1
   and -60.2, the best balance. Weaker diodes or less Rq trade the ss_cold
   pairs against the ff_hot out side: -32.8, -56.2, -132.4 at W/L 0.5 with
   8 kOhm. This is kept.
2. More room above the pairs. The mirror's degeneration at 3 kOhm (from
   3.75) and the drivers at 5 kOhm, which lifts out at ff_hot, gave -9.5,
   15.1 and -25.8, but BP THD at 300 mVpp rose to 2.53% at ss_cold and the
   schematic's LP gain at 10 fo to -30.4 dB at ss_cold, with nothing left
   for the drawn core, so it was not kept.
3. More pair overdrive. Pairs at 30 uA a device (tails of seven units, the
   mirror 1.5 times as wide with 2.5 kOhm) gave 0.79, 0.60 and 1.50% at
   300 mVpp, meeting ss_cold and tt, but 0.87% at 200 mVpp at ff_hot and
   margins of -88.6, -73.1 and -63.8 mV, since each pair device needs more
   Vds. With the cascode changes of attempt 1 and 5 kOhm drivers: -24.8,
   -19.5, -52.0 mV, and 1.16% at 200 mVpp at ff_hot, over the
   specification's THD row. Pairs at W/L 3 and 20 uA lowered the tail's need
   at ff_hot but gave 5.1% at ss_cold.

Analysis
--------

The pairs need overdrive at ss_cold for their linear range, and at ff_hot
the same overdrive, times a current 1.7 times typical through the
constant-gm reference, takes the tail out of saturation when y falls
175 mV below a VCM of 1.0 V. The one stack cannot hold both with this bias
scaling. Two changes would: degeneration between split tails, which adds
linear range without overdrive but adds its resistor's noise and costs the
noise row, or pair devices in their own p-well tied to the tail (deep
n-well), which removes the body effect, about 0.1 V of Vgs, from the tail's
budget. Neither is built. Both rows stay in signoff/pending with the kept
design's figures.
