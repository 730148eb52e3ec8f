* wakebiquad BP noise
.include $ROOT/spice/wakebiquad.spice
.include $ROOT/benches/fixture.spice

* SUPPLIES AND SOURCES
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vref cm 0 {vcm}
rcm cm vcm 50
vsig sig 0 dc {vcm} ac 1
rin1 sig vin1 50
rin2 cm vin2 50
rin3 cm vin3 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

xdut vdd 0 pd vcm vin1 vin2 vin3 hp bp bpn lp ready wakebiquad
xnext vddl 0 vcm hp bp bpn lp next_stage

.control
set num_threads=1
op
noise v(bp) vsig dec 40 10k 10meg 1
setplot noise1
* point 80 of 40 a decade from 10 kHz is 1 MHz
let density_1mhz_nv = 1e9*onoise_spectrum[80]
let f80 = frequency[80]
echo "density_1mhz_nv = $&density_1mhz_nv at $&f80 Hz"
setplot noise2
let bp_noise_uvrms = 1e6*onoise_total
echo "bp_noise_uvrms = $&bp_noise_uvrms"
.endc
.end
