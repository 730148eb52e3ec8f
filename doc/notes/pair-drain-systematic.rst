Pair drain mismatch with NMOS drivers
=====================================

A draft of the changed conveyor, with nfet_01v8 drivers and no pair
cascodes, gave 6 to 19 mV of LP offset with no mismatch at all (offset bench,
nominal run, over the signoff corners).

Cause
-----

With NMOS drivers the first-stage output (out) sits about one driver Vgs
above ground, while the mirror's diode node (mir) sits one PMOS Vsg below the
gated rail. Their difference ran from -0.41 to +0.15 V over the corners. The
two pair halves therefore saw different Vds, and through the pairs' gds this
acted as an input offset of several mV in each conveyor.

Fix
---

nfet_01v8_lvt cascodes (W/L 20/1) now hold every pair drain at a fixed step
above its own tail, from a replica that rides on the tail. The nominal LP
offset fell to under 1 mV, and the measured sensitivity of LP to the pair
cascodes is 0.024 mV per mV (conveyor offset design note, as built).
