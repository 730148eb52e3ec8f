Mirror cascode headroom at ff_hot
=================================

The mirror of the changed conveyor is degenerated and cascoded, so a
resistor, a mirror device and a cascode stack between the gated rail and the
pair cascodes. The fast hot corner leaves the least room there, because the
mirror's Vsg is lowest and VBPC, which is set by a replica at 10 uA, must
still leave the mirror device in saturation.

Sizing
------

The mirror cascodes are L = 0.5 um, which lowers their Vgs, and the VBPC
replica source resistor is 5 kOhm (50 mV at 10 uA). The ddcc_loop bench
(schematic, y at VCM plus and minus 0.1 V) gives 19 mV of Vds - Vdsat on the
diode-side cascode and 32 mV on the pair cascodes at ff_hot, and 40 mV least
at ss_cold. These margins are small. The project row ddcc_headroom keeps them
above zero at every corner, and the drawn and extracted conveyor will be
judged on the same bench.
