Conveyor changed for LP offset
==============================

LP - VCM = Vos1 + Vos2 + Vos3 + R2 Ios1 + R3 Ios2 + R1 Ios3. In the first
conveyor the x and z currents were set by pfet_01v8_lvt drivers (10.9 mV um)
and single nfet_01v8 sinks, and the mirror was undegenerated at three times
the pair's gm, so the signed LP sigma was 19.5 to 22.8 mV against the
specification's 20 mV worst of 30. The aim here is a signed sigma of 7 mV or
less at every corner. The Elwan-Soliman input stage stays: two nfet_01v8_lvt
pairs (W/L 10/5) into one PMOS mirror, with y3 free.

Design
------

- x and z currents. Each stage is an nfet_01v8 driver (W/L 24/2, 3.36 mV um)
  with 2.5 kOhm of source degeneration, cascoded by VBNC, under a pfet_01v8
  standing source (W/L 80/2) with 4 kOhm. Both standing sources hang on one
  local diode, so only the two sources, the two drivers and their four
  resistors set Ios. The drivers are NMOS, so the first-stage output (out)
  now sits near 0.85 V, referred to ground.
- Mirror. pfet_01v8_lvt W/L 48/1 as before, with 3.75 kOhm of source
  degeneration (gm R = 1.4 at tt) and low-voltage cascodes (W/L 48/0.5) on
  VBPC. The cascodes keep out and mir off the mirror drains.
- Pair cascodes. With NMOS drivers, out is ground-referenced while mir is
  VDD-referenced, and their difference spans -0.41 to +0.15 V over the
  corners. Through the pairs' gds this gave 6 to 19 mV of systematic LP
  offset in a draft without cascodes. nfet_01v8_lvt cascodes (W/L 20/1) now
  hold every pair drain at I Rq above its own tail, from a replica (10 uA
  into a diode and 30 kOhm) that rides on the tail. The tails grow to five
  units to carry the replica's current.
- Bias lines. VBNC biases the driver cascodes, so its replica sink resistor
  is 12.5 kOhm, the drivers' 2.5 kOhm drop at a fifth of their current.
  VBPC biases the mirror cascodes, and its replica source resistor is
  5 kOhm, set by the cascode headroom at ff_hot rather than by the mirror's
  own drop.

Predicted sensitivity
---------------------

Hand estimates at tt from the operating point (pair gm 0.126 mS at 18 uA,
mirror gm 0.377 mS at 36 uA, driver gm 0.52 mS and source gm 0.46 mS at
46 uA). Threshold sigma uses A = 5.46 mV um (nfet_01v8_lvt), 10.89
(pfet_01v8_lvt), 3.36 (nfet_01v8) and 5.86 (pfet_01v8). Resistor sigma
uses the kit's res_high_po matching figure of 2.06% um over sqrt(W L)
(SKY130 combined device models, global mismatch parameters). LP shift is
per conveyor.

.. list-table::
   :header-rows: 1

   * - Device class
     - LP shift per unit
     - Sigma, one device
     - LP sigma, one device
   * - pair, nfet_01v8_lvt 10/5
     - 1.0 mV per mV
     - 0.77 mV
     - 0.77 mV
   * - mirror, pfet_01v8_lvt 48/1, 3.75 kOhm
     - 1.24 mV per mV
     - 1.57 mV
     - 1.95 mV
   * - x or z driver, nfet_01v8 24/2, 2.5 kOhm
     - 2.25 mV per mV
     - 0.48 mV
     - 1.09 mV
   * - x or z source, pfet_01v8 80/2, 4 kOhm
     - 1.62 mV per mV
     - 0.46 mV
     - 0.75 mV
   * - driver resistor, 2.85/20.7
     - 2.6 mV per %
     - 0.27%
     - 0.70 mV
   * - source resistor, 2.85/33.9
     - 3.0 mV per %
     - 0.21%
     - 0.63 mV
   * - mirror resistor, 5.73/65
     - 1.7 mV per %
     - 0.11%
     - 0.18 mV
   * - cascodes, replicas, tails, local diode
     - under 0.1 mV per mV
     -
     -

Over three conveyors the mirror term is 4.8 mV (10.0 before, 2.1 times
lower), the x-to-z term 4.0 mV (drivers 2.7, sources 1.8, resistors 2.3,
against 18.5 before, 4.6 times lower) and the pairs 2.7 mV. The sum is
6.8 mV of signed sigma at tt. The mirror falls short of the 2.5 times that
was aimed at. More degeneration would take the mirror's last 64 mV of
headroom at ss_cold, so the mirror is now the largest term.

Headroom at ss_cold
-------------------

Least Vds - Vdsat with y3 at VCM plus and minus 0.1 V (ddcc_loop, from node
voltages less a replica's Vdsat): pairs 40 mV, pair cascodes 48 mV, mirror
64 mV, mirror cascodes 351 mV, driver 192 mV, driver cascode 519 mV and
standing source 343 mV at VCM. At ff_hot the pair cascodes keep 32 mV and
the diode-side mirror cascode 19 mV, because the lower Vsg of the mirror
leaves little room for two stacked devices.

Compensation and fo
-------------------

The follower loop alone gave 57 degrees with the former 0.4 pF and 12 kOhm,
but in the filter HP peaked by 7.7 dB at 30 MHz. y3 of the first conveyor is
node D, which sits at 10 kOhm, and the moving tail of the second pair
couples the follower's output into it through Cgs. The Miller capacitor is
now 0.75 pF with 10 kOhm. The x-node current that z copies grows with it,
and lowers Q to about 0.92 with a BP peak of -1.1 dB, so R4 is set to
10.8 kOhm (Q and BP peak gain both scale with R4/R1). C1 and C2 are 69.3 um
squares, which centres fo so that only the fast cold crossing leaves the
window.

Noise
-----

Degeneration lowers the mirror's noise current by (gamma + gm R) over
gamma (1 + gm R) squared, about 0.54 at gm R = 1.4, and the x and z stages,
now degenerated on both sides, inject less current noise into x than the
former undegenerated sinks. BP noise is therefore predicted to fall below
the first circuit's 337 uV (10 kHz to 10 MHz, .noise of the whole macro at
tt).

As built
--------

The offset bench gives a signed LP sigma of 6.21, 5.91 and 6.62 mV over 30
samples at tt, ss_cold and ff_hot, and 5.48 mV over 300 samples at tt
(`make offset-long`), with the worst at 17.0 mV. The 1 mV and 1% steps of
each device class, the measured counterpart of the table above, are in the
LP offset record. The measured shifts are 10 to 25% below the hand
estimates, and they predict about 5.7 mV, close to the 300-sample figure.
The resistors' own mismatch is part of every run, because the kit's
mismatch run varies each res_high_po by 2.06% um over sqrt(W L).

The .noise of the whole macro at tt (VIN1 to BP, 10 kHz to 10 MHz, noise
bench) gives 219.8 uVrms and 86.0 nV per root Hz at 1 MHz, against 337.5 uV
and 187.5 nV per root Hz for the first circuit.

ddcc_loop gives 75.5, 76.5 and 72.4 degrees of follower margin at tt,
ss_cold and ff_hot. Its headroom figure now also covers the tails and a
differential input, and the VBPC replica was redrawn as a quarter of the
mirror's diode side (see the notes on headroom bench points and mirror
cascode headroom). The crossings outside CI and their misses are in the
Crossings record.

On the drawn conveyor the Miller capacitor is 1.15 pF with 10 kOhm, R4 is
11.7 kOhm and C1 and C2 are 67.9 um squares (see the note on HP peaking on
the drawn conveyor and the HP peaking crossing record).
