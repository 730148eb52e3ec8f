LP at 10 fo and the X and Z tracks
==================================

Once the filter was drawn and the kick fixed, LP at 10 fo on the drawn core
came to -30.3, -29.9 and -29.9 dB at tt, ss_cold and ff_hot, against the
-30 dB row (ac bench, `signoff sim signoff/wakebiquad.toml ac`).

Cause
-----

The filter's devices lengthen the NMOS row by about 80 um, and every
channel track that runs from the left risers to the drivers grows with it.
X and Z lay on neighbouring lower tracks, and their coupling rose from 25 to
34 fF. With the schematic's devices, the extracted wiring and bias_dist from
its schematic, taking out the X to Z coupling alone moved LP at 10 fo by
0.75 dB at ss_cold.

Fix
---

VSS now runs between the X and Z tracks, and p4, which starts only at the
input quad, stands between Z and pbd. LP at 10 fo came back to -30.2 and -30.0 dB at
ss_cold and ff_hot in the same bench. The out, mir and X couplings, which
set the rest and which the compensation was sized with, are as drawn.

The gate filter was later left out of the conveyor (note on READY before
the source gate filter settles), and with it the drawing that this note
describes.
