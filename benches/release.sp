* wakebiquad integrators at the end of the z hold: one release, tone off
.include $ROOT/spice/wakebiquad.spice
.include $ROOT/benches/fixture.spice

* SUPPLIES AND SOURCES
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vref cm 0 {vcm}
rcm cm vcm 50
vsig sig 0 {vcm}
rin1 sig vin1 50
rin2 cm vin2 50
rin3 cm vin3 50
* asleep for 0.5 us, then one release
bpd pdsrc 0 v = pwl(time, 0, {vdd}, 0.5u, {vdd}, 0.501u, 0, 20u, 0)
rpd pdsrc pd 1k

xdut vdd 0 pd vcm vin1 vin2 vin3 hp bp bpn lp ready wakebiquad
xnext vddl 0 vcm hp bp bpn lp next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(xdut.pdb) v(xdut.xfilter.a) v(lp) v(vcm)
tran 2n 2.5u 0 2n
wrdata release.dat v(pd) v(xdut.pdb) v(xdut.xfilter.a) v(lp) v(vcm)
.endc
.end
