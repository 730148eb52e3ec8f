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

The VBN unit became W/L 8/1 at 10 uA, half the former density, in every
block that mirrors VBN (the tails, XMRN, and the VBN, VBP and VBPC feeds of
bias_dist with their boost copies and the replica sink). Rq is 31.5 kOhm in
place of 30 kOhm. Three attempts are recorded in the DDCC headroom record in
doc/attempts/.

Wider pair cascodes (W/L 40/1) gave a few more millivolts on the schematic,
but drawn they added about 10 fF to out and mir and peaked HP to 2.66 dB at
ss_cold, over the 2.3 dB of hp_peak. They were left at 20/1.

At 1.62 V with hot devices the pair was short again (-40.9 mV at ff, 85 C,
1.62 V, low passives), because the supply takes Vds from the pair while its
Vdsat stays. The cascode bias diode XMQ1 and XMQ2 is now a pair device
(nfet_01v8_lvt 10/5), so the pair drains track the pair's own Vgs across
supply and temperature, with the pair cascodes at L = 0.5 um, Rq at
24.3 kOhm, and the replica sources and the VBP diode at L = 1.5 um. The last
case, the second tail at ss devices with low resistors, took the VBN
devices to L = 0.9 um. Both steps are in the DDCC headroom crossing record
in doc/attempts/.
