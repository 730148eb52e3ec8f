* wakebiquad BP distortion against tone amplitude at 1.59 MHz
.include $ROOT/spice/wakebiquad.spice
.include $ROOT/benches/fixture.spice

* SUPPLIES AND SOURCES
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vref cm 0 {vcm}
rcm cm vcm 50
vsig sig 0 sin({vcm} {mvpp/2000} 1.59meg)
.param mvpp=150
rin1 sig vin1 50
rin2 cm vin2 50
rin3 cm vin3 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

xdut vdd 0 pd vcm vin1 vin2 vin3 hp bp bpn lp ready wakebiquad
xnext vddl 0 vcm hp bp bpn lp next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bp)
foreach amplitude 150 200 250 300 350 400 500
  alterparam mvpp = $amplitude
  reset
  tran 2n 7.5u 0 2n
  wrdata thd_{$amplitude}.dat v(bp)
end
.endc
.end
