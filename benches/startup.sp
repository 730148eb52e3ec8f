* bias_ref start-up

* SUPPLIES
vsup vdd 0 {vdd}
vramp vddr 0 pwl(0 0 20u {vdd})
vsleep vdds 0 {vdd}
vhalf half 0 {vdd/2}

* PD: high from the start, released at 1 us
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pdsrc pds 1k

* OPERATING POINT, PD LOW
xop vdd 0 0 irefo ichko runo bias_ref
vmro lro irefo 0
vmco lco ichko 0
* bench stand-ins for the IREF and ICHK diodes
XMLRO lro lro vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLCO lco lco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SLOW SUPPLY RAMP, PD LOW
xramp vddr 0 0 irefr ichkr runr bias_ref
vmrr lrr irefr 0
vmcr lcr ichkr 0
XMLRR lrr lrr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLCR lcr lcr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PD RELEASE
xsleep vdds 0 pds irefs ichks runs bias_ref
vmrs lrs irefs 0
vmcs lcs ichks 0
XMLRS lrs lrs vdds vdds sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLCS lcs lcs vdds vdds sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cruns runs 0 50f

.control
set num_threads=1

op
let iref_op = i(vmro)*1e6
let ichk_op = i(vmco)*1e6
let idd_op = -i(vsup)*1e6
echo "iref_op_ua = $&iref_op"
echo "ichk_op_ua = $&ichk_op"
echo "idd_op_ua = $&idd_op"

save i(vmrr) i(vmcr) i(vmrs) i(vsleep) v(runs) v(half) v(pds)
tran 1n 25u 0 2n

* a failed measure leaves the sentinel, and its figure is not printed
let iref_ramp = -1
let ichk_ramp = -1
let idd_sleep = -1
let t_run = -1
let iref_end = -1
meas tran iref_ramp avg i(vmrr) from=24u to=25u
meas tran ichk_ramp avg i(vmcr) from=24u to=25u
meas tran idd_sleep avg i(vsleep) from=0.5u to=1u
meas tran t_run when v(runs)=v(half) rise=1
meas tran iref_end avg i(vmrs) from=24u to=25u

if iref_ramp gt 0
  let x = iref_ramp*1e6
  echo "iref_ramp_ua = $&x"
else
  echo "iref_ramp_ua failed"
end
if ichk_ramp gt 0
  let x = ichk_ramp*1e6
  echo "ichk_ramp_ua = $&x"
else
  echo "ichk_ramp_ua failed"
end
if t_run gt 1u
  let x = (t_run - 1u)*1e9
  echo "run_ns = $&x"
else
  echo "run_ns failed"
end
if iref_end gt 0
  let outside = abs(i(vmrs) - iref_end) gt 0.02*iref_end
  let x = (vecmax(time*outside) - 1u)*1e9
  echo "iref_settle_ns = $&x"
else
  echo "iref_settle_ns failed"
end
if idd_sleep lt 0
  let x = -idd_sleep*1e9
  echo "idd_pd_na = $&x"
else
  echo "idd_pd_na failed"
end
.endc
.end
