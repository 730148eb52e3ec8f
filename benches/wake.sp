* wakebiquad wake-up: BP settling with the tone on, READY against the bias with it off
.include $ROOT/spice/wakebiquad.spice
.include $ROOT/benches/fixture.spice

.param tone=1
.param phase=0

* SUPPLIES AND SOURCES
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vref cm 0 {vcm}
rcm cm vcm 50
vsig sig 0 sin({vcm} {0.1*tone} 1.59meg 0 0 {phase})
rin1 sig vin1 50
rin2 cm vin2 50
rin3 cm vin3 50

* PD: one release with the tone on, at four tone phases; with it off, a
* release aborted by a 50 ns pulse, a release that must reach READY, and one
* more after a 50 ns pulse
bpd pdsrc 0 v = {tone} > 0.5 ?
+ pwl(time, 0, {vdd}, 0.5u, {vdd}, 0.501u, 0, 20u, 0) :
+ pwl(time, 0, {vdd}, 0.5u, {vdd}, 0.501u, 0, 0.95u, 0, 0.951u, {vdd}, 1.0u, {vdd}, 1.001u, 0,
+     5.0u, 0, 5.001u, {vdd}, 5.05u, {vdd}, 5.051u, 0, 20u, 0)
rpd pdsrc pd 1k

xdut vdd 0 pd vcm vin1 vin2 vin3 hp bp bpn lp ready wakebiquad
xnext vddl 0 vcm hp bp bpn lp next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bp) v(pd) v(ready) i(vsup)
tran 2n 10.5u 0 2n
wrdata wake1_0.dat v(bp) v(pd) v(ready) i(vsup)
alterparam phase=90
reset
tran 2n 10.5u 0 2n
wrdata wake1_90.dat v(bp) v(pd) v(ready)
alterparam phase=180
reset
tran 2n 10.5u 0 2n
wrdata wake1_180.dat v(bp) v(pd) v(ready)
alterparam phase=270
reset
tran 2n 10.5u 0 2n
wrdata wake1_270.dat v(bp) v(pd) v(ready)
alterparam tone=0
alterparam phase=0
reset
tran 2n 10.5u 0 2n
wrdata wake2.dat v(pd) v(ready) i(vsup)
.endc
.end
