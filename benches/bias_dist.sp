* bias_dist line settling
.include $ROOT/spice/bias_dist.spice

* Bench stand-in for the bias_ref sink, 0 to its value over 100 ns from release.
* It follows the reference's corner spread in the startup bench (7.3 uA at ss_cold, 13.5 uA at ff_hot).
.param iscale = {vdd < 1.7 ? 0.73 : (vdd > 1.9 ? 1.35 : 1)}

* SUPPLIES
vsup vdd 0 {vdd}
vload vload 0 {vdd}

* PD, released at 0.5 us unless held
vpdctl pdctl 0 pwl(0 1 0.5u 1 0.501u 0)
vhold hold 0 0
bpd pdsrc 0 v = {vdd} * max(v(pdctl), v(hold))
rpd pdsrc pd 1k

* REFERENCE STAND-IN
vramp ramp 0 pwl(0 0 0.5u 0 0.6u 1)
biref iref 0 i = {10u * iscale} * v(ramp) * (1 - v(hold))

xdut vdd 0 pd iref pdb vbn vbnc vbp vbpc irpl bias_dist

* LINE LOADS
cvbn vbn 0 3p
cvbnc vbnc 0 0.5p
cvbp vbp 0 1.1p
cvbpc vbpc 0 0.5p
cpdb pdb 0 0.15p

* UNIT SINK AND SOURCE
XMS ns vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.9 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMK nd vbnc ns 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rnd vload nd 40k
XMPS ps vbp vload vload sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
rps ps 0 40k

* MIRROR UNIT ON VBPC
* A quarter of a conveyor's diode side: degenerated mirror device and its
* cascode, fed by one unit sink.
XRMU vload ms 0 sky130_fd_pr__res_high_po W=1.41 L=64.0
XMPM md mg ms vload sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMPK mg vbpc md vload sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMSM mg vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.9 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* READY_DET REPLICA DIODE
virpl vload irs 0
XMD irpl irpl irs vload sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
save i(vsup) i(virpl) v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc) v(xdut.bst) v(ns) v(ps)
save v(ms) v(md) v(mg)
save @m.xms.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmpm.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmpk.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 0.5n 3u 0 1n

let release = 0.5e-6
let last = length(time) - 1
let vsupply = v(vdd)[last]

* gate-source voltage of each line, 2% band about its final value
let settle_ok = 1
let gsv = v(vbn)
let fin = gsv[last]
let outside = abs(gsv - fin) gt 0.02 * abs(fin)
let vbn_settle_ns = (vecmax(time * outside) - release) * 1e9
let gsv = v(vbnc)
let fin = gsv[last]
let outside = abs(gsv - fin) gt 0.02 * abs(fin)
let vbnc_settle_ns = (vecmax(time * outside) - release) * 1e9
let gsv = vsupply - v(vbp)
let fin = gsv[last]
let outside = abs(gsv - fin) gt 0.02 * abs(fin)
let vbp_settle_ns = (vecmax(time * outside) - release) * 1e9
let gsv = vsupply - v(vbpc)
let fin = gsv[last]
let outside = abs(gsv - fin) gt 0.02 * abs(fin)
let vbpc_settle_ns = (vecmax(time * outside) - release) * 1e9
let gsv = i(virpl)
let fin = gsv[last]
let outside = abs(gsv - fin) gt 0.01 * abs(fin)
let irpl_settle_ns = (vecmax(time * outside) - release) * 1e9
let boost = v(xdut.bst) gt 0.5 * vsupply
let boost_end_ns = (vecmax(time * boost) - release) * 1e9

echo "vbn_settle_ns = $&vbn_settle_ns"
echo "vbnc_settle_ns = $&vbnc_settle_ns"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "vbpc_settle_ns = $&vbpc_settle_ns"
echo "irpl_settle_ns = $&irpl_settle_ns"

* replica lag behind the slowest line, which READY relies on
let line_settle_ns = max(max(vbn_settle_ns, vbnc_settle_ns), max(vbp_settle_ns, vbpc_settle_ns))
let replica_lag_ns = irpl_settle_ns - line_settle_ns
echo "line_settle_ns = $&line_settle_ns"
echo "replica_lag_ns = $&replica_lag_ns"
if boost_end_ns > 0
  echo "boost_end_ns = $&boost_end_ns"
else
  echo "boost_end_ns failed: the window never opened"
end

* steady state, unit devices under their cascodes
let idd = -1
meas tran idd avg i(vsup) from=2.5u to=3u
if idd < 0
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
else
  echo "idd_ua failed"
end
let vdsat_n = @m.xms.msky130_fd_pr__nfet_01v8[vdsat]
let nsink_margin_mv = (v(ns)[last] - abs(vdsat_n[last])) * 1e3
echo "nsink_margin_mv = $&nsink_margin_mv"
let vdsat_m = @m.xmpm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vdsat_k = @m.xmpk.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mirror_margin_mv = (v(ms)[last] - v(md)[last] - abs(vdsat_m[last])) * 1e3
let mirror_cascode_margin_mv = (v(md)[last] - v(mg)[last] - abs(vdsat_k[last])) * 1e3
echo "mirror_margin_mv = $&mirror_margin_mv"
echo "mirror_cascode_margin_mv = $&mirror_cascode_margin_mv"
let irpl_ua = i(virpl)[last] * 1e6
echo "irpl_ua = $&irpl_ua"

* asleep throughout
alter vhold dc=1
save i(vsup)
tran 1n 2u 0 5n
let idd_pd = 1
meas tran idd_pd avg i(vsup) from=1u to=2u
if idd_pd < 0.5
  let idd_pd_na = -idd_pd * 1e9
  echo "idd_pd_na = $&idd_pd_na"
else
  echo "idd_pd_na failed"
end
.endc
.end
