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

XRF at 197 kOhm (0.37 us with the 1.9 pF) brought the tail down to about
2.5% at READY, but READY's own switching still lifted the smoothed supply
current to 5.7% for one step, and the margin stayed at -0.01 us at ff_hot
(wake bench on the drawn core, 2026-12-25). The source gate filter is
therefore left out of the conveyor, and ready_after_bias is met as before.
A filter that comes out of the hold at its final value on the drawn core
would need its own trim of the charge path, which is not built.
