READY before the source gate filter settles
===========================================

The first whole run with the conveyors' source gate filter drawn (600 kOhm,
1.9 pF) gave ready_after_bias -0.01 us at ff_hot: READY rose 0.71 us after
release while the supply current was last outside 5% of final at 0.72 us
(`signoff run signoff/wakebiquad.toml` at c841a76, wake bench). The
schematic kept 0.35 us at the same corner.

Cause
-----

On the drawn core the supply current came out of the hold about 4% high and
fell back with the filter's 1.1 us time constant, riding the edge of the 5%
band for several hundred nanoseconds, so READY's own switching current
pushed it over just as READY rose. The sources' gates are still a few tens
of millivolts from final when the hold-time charge path lets go at PDB, and
after that they only relax through the filter's resistor. Doubling READY's
blanking (380 kOhm) moved READY to 0.76 us but left the margin at -0.02 us,
since the crossing moved with it.

Fix
---

XRF is 197 kOhm (0.37 us with the 1.9 pF), so the tail has died away before
READY at every corner. The corner moves from 140 to 430 kHz, and the model's
BP noise at ff_hot stays within 0.1% (213.7 against 213.5 uVrms, bench model
on the drawn core).
