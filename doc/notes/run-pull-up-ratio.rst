RUN held half-way at high supply and cold
=========================================

In the crossing at ss, -40 C and 1.98 V READY never rose, in any of the five
wake runs. A transient of the tone-off run showed RUN from bias_ref stuck at
0.66 V, so the inverter in ready_det held the blanking capacitor empty and
DEC stayed at not-ready. The settled comparator itself was fine (IRPL
11.8 uA against 10.8 uA of 0.97 ICHK in a .op of the same deck).

Cause
-----

nrun is pulled up by a PD-gated pfet_01v8 of W/L 0.42/8 and pulled down by
XMS, a copy of the core's diode. XMS was W/L 1/2, so it could sink only half
a branch current (2.7 uA there), while the pull-up, with 1.98 V of gate drive
at -40 C, gave about 2.4 uA at 0.9 V. nrun settled near 0.75 V, at the trip
point of the RUN inverter, and left the start-up kick half on. The half-on
kick also added to the core current, which is why IREF rose from 7.3 uA at
1.62 V to 11.0 uA at 1.98 V in the same corner.

Fix
---

XMS is now W/L 4/2 and sinks IREF, and the pull-up is two 0.42/8 devices in
series, at most 1.2 uA at ff, -40 C and 1.98 V. A transient of bias_ref alone
over tt, ss, ff, sf and fs at -40, 27 and 85 C and at 1.62 and 1.98 V (outside
CI) gives nrun under 12 mV and RUN at the rail in every case, with RUN 7 to
18 ns after release. IREF at ss and -40 C now moves from 7.3 to 7.9 uA across
the supply range. READY rises in the tone-off run of the same crossing, and
startup, wake, supply and release at tt, ss_cold and ff_hot still meet every
row.
