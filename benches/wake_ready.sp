* wakebiquad READY against the bias, tone off: the wake bench's second run, shortened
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

* PD: a release aborted by a 50 ns pulse 0.45 us after it, as in the wake
* bench; a release that must reach READY within the 2.5 us of the wake_ready
* row, so the next 50 ns pulse comes 2.5 us after it; one more release, then
* 2.95 us, enough for READY and for a 2 us final window of settled current
bpd pdsrc 0 v = pwl(time, 0, {vdd}, 0.5u, {vdd}, 0.501u, 0, 0.95u, 0, 0.951u, {vdd}, 1.0u, {vdd}, 1.001u, 0,
+     3.5u, 0, 3.501u, {vdd}, 3.55u, {vdd}, 3.551u, 0, 20u, 0)
rpd pdsrc pd 1k

xdut vdd 0 pd vcm vin1 vin2 vin3 hp bp bpn lp ready wakebiquad
xnext vddl 0 vcm hp bp bpn lp next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) i(vsup)
tran 2n 6.5u 0 2n
wrdata wake_ready.dat v(pd) v(ready) i(vsup)
.endc
.end
