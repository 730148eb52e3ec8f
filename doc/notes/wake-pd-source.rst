Wake bench PD source running away
=================================

The first wake run at tt gave no READY rise. The PD source of the bench is a
behavioural pwl of time, which ngspice extends past its last point along the
last segment, so PD fell at 1.8 V per ns without end and reached -6 kV.

Fix
---

Each pwl now ends with a flat segment to 20 us. The same run then gives READY
1.09 us after release and a settled BP after 0.59 us.
