fo below the aim from x-node capacitance and loop gain
======================================================

With 80 uA tails, a 0.5 um mirror and 0.24 pF of Miller capacitance, the ac
bench at tt gave fo = 1.44 MHz against the 1.50 to 1.53 MHz aim, and the slow
corner would then fall under 1.19 MHz.

Cause
-----

Every capacitance on an x node draws current from the x driver, and the z
driver copies it. The node carries the Miller capacitor, the gate of the pair
device that closes the loop, the cascode and sink drains, the next stage's y
input and the route, about 0.65 pF in all. The two y inputs on node A add
about 4% to C1. The short mirror also cut the first stage's gain, so the
follower gain fell to 0.966 and Rx rose to 434 Ohm (ddcc_loop at tt), which
lowers fo further through R2 + Rx1 and R3 + Rx2.

Fix
---

The mirror went back to L = 1 um, which brings Rx to 124 Ohm and the follower
gain to 0.988, and the tails went to four units (40 uA) with pairs of W/L
10/5, which restores the phase margin that the longer mirror costs. With a
0.29 pF Miller capacitor the ac bench at tt gives fo = 1.509 MHz, Q = 0.952
and a BP peak of -0.90 dB with R = 10 kOhm and C = 10 pF. R2 and R3 remain a
parameter of biquad (r23) in case a later corner run calls for them to move
together.
