Tail and pair headroom
======================

The drawn conveyor missed ddcc_headroom at two corners. At ff_hot the
second tail lost its Vds with y3 at VCM - 0.1 V (-14.1 mV), and at ss_cold
a pair device at a 100 mV differential sat below its Vdsat (-1.8 mV).

Cause
-----

The tail node sits one pair Vgs below the input, about 0.17 V at every
corner, but the tail's Vdsat grows from 0.10 V at ss_cold to 0.18 V at
ff_hot, because the bias current follows the reference's corner spread.
The pair's Vds is set by I Rq above its tail, so it scales with the pair's
Vdsat and was thin at every corner.

Fix
---

The VBN unit is now W/L 8/1 at 10 uA, half the former density, in every
block that mirrors VBN (the tails, XMRN, and the VBN, VBP and VBPC feeds of
bias_dist with their boost copies and the replica sink). Rq is 31.5 kOhm in
place of 30 kOhm. Three attempts are recorded in the DDCC headroom record in
doc/attempts/.

Wider pair cascodes (W/L 40/1) gave a few more millivolts on the schematic,
but drawn they added about 10 fF to out and mir and peaked HP to 2.66 dB at
ss_cold, over the 2.3 dB of hp_peak. They were left at 20/1.
