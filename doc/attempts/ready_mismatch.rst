READY mismatch
==============

READY must rise after every release in every die, and only after the bias
current is within 5% of its final value. The project rows
ready_mismatch_faults and ready_mismatch_after_bias judge this over 30
fixed-seed mismatch samples of the wake_ready bench (the wake bench's
tone-off run, 6.5 us) at ss_cold, where the IRPL/ICHK ratio has its least
margin. `make ready-long` runs the same bench with 300 samples (`signoff sim
signoff/wakebiquad.toml wake_ready --corner ss_cold --samples 300 --out
build/ready-long -j 3`), outside CI. The READY mismatch margin design note
gives the cause, the per-device sensitivity and the fix.

30-sample runs
--------------

On the drawn core, from `signoff sim signoff/wakebiquad.toml wake_ready
--corner ss_cold --samples 30 -j 3` (before) and `signoff sim
signoff/wakebiquad.toml wake wake_ready release --corner tt,ss_cold,ff_hot
-j 3` (after), 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - Faults
     - READY after release
     - Worst margin
   * - 121d9e5, threshold 0.97
     - ss_cold
     - 2, both in sample 24
     - 1.19 to 1.86 us
     - 0.33 us (sample 18)
   * - a59d325, threshold 0.85
     - ss_cold
     - 0
     - 1.12 to 1.35 us
     - 0.29 us (sample 18)
   * - a59d325
     - tt
     - 0
     - 0.87 to 0.99 us
     - 0.23 us (sample 18)
   * - a59d325
     - ff_hot
     - 0
     - 0.67 to 0.74 us
     - 0.34 us (sample 25)

The faults of sample 24 are the two releases that must reach READY, so
ready_faults was 2 there and the post gave no margin; both rows were left
unmeasured there and failed. Sample 15 gives the earliest READY at every
corner, and sample 18 the worst margin at tt and ss_cold.

300-sample run
--------------

Not run yet. One sample of the bench takes 2.2 minutes of one core at
ss_cold (the 30-sample runs above took 22 minutes on three cores, 65
core-minutes), so 300 samples take about 650 core-minutes: 3.6 hours with
-j 3, or about 1.4 hours on eight cores. Until it is run, the .op deck of
the design note stands in for it. Over 300 seeds at ss_cold its ratio has a
sigma of 4.07% about 1.054, and its least value, 0.925, lies 0.075 above
the 0.85 threshold.
