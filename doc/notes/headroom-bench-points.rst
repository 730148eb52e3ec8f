Headroom bench points
=====================

The ddcc_loop bench took its margins with y3 at VCM plus and minus 0.1 V
only, and left out the tails. With y3 moved, x follows y3, so neither pair
carries a differential signal. In the filter both pairs carry y1 - y2, which
is about 141 mV peak at fo in the first conveyor. The mirror cascode replicas
were also drawn at L = 1 um against the conveyor's 0.5 um (see the note on
mirror cascode headroom).

Fix
---

The bench now takes a third point, y1 at VCM + 0.1 V with y3 at VCM, and
reads the tails' Vds - Vdsat from tail replicas as well. At that point the
pair device that carries the larger current sits at its Vdsat, with -4 mV
at ss_cold, 6 mV at tt and 10 mV at ff_hot. With y3 at VCM - 0.1 V the
second tail has -14 mV at ff_hot, because the hot tail's Vdsat is largest
there, and 35 mV at tt. The project row ddcc_headroom therefore misses at
ss_cold and ff_hot, and stands in the pending list with these figures. The
thd row, which sees the same large-signal effect at the real tone, is met at
every corner (0.46, 0.54 and 0.87%).
