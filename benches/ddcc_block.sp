* ddcc follower loop alone, biased from bench replicas of the bias lines
.include $ROOT/spice/biquad.spice

* SUPPLY, VCM AND BIAS
vsup vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
vpdb pdb 0 {vdd}

* The lines copy bias_dist's unit feeds and replicas at a fixed 10 uA, so
* the row judges the drawn conveyor and not the reference.
ibn vdd vbn 10u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.9 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
ibp vbp 0 10u
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ibnc vdd vbnc 10u
XBNCT vbnc vbnc ncs 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNCB ncs vbnc snu 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNC snu 0 0 sky130_fd_pr__res_high_po W=1.41 L=53.1
ibpc vbpc 0 10u
XBPQT vbpc vbpc pqs vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XBPQB pqs vbpc squ vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRPQ vdd squ 0 sky130_fd_pr__res_high_po W=1.41 L=64.0

* FOLLOWER UNDER THE FIRST CONVEYOR'S LOADS
* x carries R2 and the y input of a like conveyor, z carries C1, and the
* 1 H coil gives z a DC return that is open at the loop's frequencies.
vy1 y1 0 {vcm}
vy2 y2 0 {vcm}
vy3 y3 0 dc {vcm} ac 1
xdut vdd 0 pd pdb y1 y2 y3 x z vcm vbn vbnc vbp vbpc ddcc
XR2 x vcm 0 sky130_fd_pr__res_high_po W=1.41 L={filter_r_length}
XC1 z 0 sky130_fd_pr__cap_mim_m3_1 W={filter_c_side} L={filter_c_side}
l1 z vcm 1
xload vdd 0 pd pdb x vcm vcm xl zl vcm vbn vbnc vbp vbpc ddcc
XRL xl vcm 0 sky130_fd_pr__res_high_po W=1.41 L={filter_r_length}
XRZ zl vcm 0 sky130_fd_pr__res_high_po W=1.41 L={filter_r_length}
cw x 0 30f

.control
set num_threads=1
op
ac dec 40 100k 3g
let h = v(x)/v(y3)
let t = h/(1-h)
let tmag = mag(t)
let tph = 180*ph(t)/pi
* A failed meas leaves the vector as it was, so each is cleared first.
let f_unity = 0
let ph_unity = 1000
meas ac f_unity when tmag=1 fall=1
if f_unity > 0
  meas ac ph_unity find tph at=f_unity
end
if ph_unity < 1000
  let margin = 180 + ph_unity
  if margin > 180
    let margin = margin - 360
  end
  let ugf_mhz = f_unity/1e6
  echo "pm_deg = $&margin"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "pm_deg failed: no unity-gain crossing"
end
.endc
.end
