BP excursion just after release
===============================

In every tone-on wake run BP rises 150 to 172 mV above VCM between 0.12 and
0.26 us after release, while the z outputs are still held on ZREF. The table
gives the worst of the four tone phases (the wake runs of `signoff run
signoff/wakebiquad.toml` on 2026-12-25, BP compared with its own settled
waveform folded from the last 2.5 us of the run).

.. list-table::
   :header-rows: 1

   * - Corner
     - BP - VCM, highest
     - Time after release
     - Error against settled BP, worst
     - More than 20 mV off until
     - PDB rises
   * - tt
     - +168 mV
     - 0.18 us
     - +254 mV
     - 0.64 us
     - 0.36 us
   * - ss_cold
     - +151 mV
     - 0.26 us
     - +215 mV
     - 0.65 us
     - 0.48 us
   * - ff_hot
     - +172 mV
     - 0.12 us
     - +256 mV
     - 0.56 us
     - 0.29 us

Cause
-----

At release the headers close at once while VBN and VBNC are still rising
from their clamps. The pfet_01v8 standing sources of the x and z stages hang
on one local diode that comes up with VBN, so they conduct before the nfet
drivers' gate (out) has climbed, and each x node is pulled up by 160 to
190 mV for about 0.1 us. BP is the x output of the second conveyor, so it
carries the same step, which the next stage sees.

Fix
---

None. The excursion is over before PDB ends the z hold, so the integrating
capacitors never take its charge and the filter starts from rest. BP is
within 20 mV of its settled waveform 0.56 to 0.65 us after release, and the
wake rows (BP settled in 1.02 to 1.45 us against 2.5 us) are met at every
corner. A block that must see no step on BP has to wait for READY, which
rises after the bias lines have settled.
