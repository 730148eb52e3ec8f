* ddcc follower loop and port figures
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/biquad.spice

* SUPPLY, VCM AND BIAS
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
xref vdd 0 pd iref ichk run bias_ref
xdist vdd 0 pd iref pdb vbn vbnc vbp vbpc irpl bias_dist
* the detector's diodes, which the reference and the replica pull from
XMCK ichk ichk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMRP irpl irpl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* FOLLOWERS UNDER THE FILTER'S LOADS
* y3 drives; y1 and y2 sit at VCM. Each x carries its resistor and the next
* stage. z1 and z2 carry the integrating capacitors, z3 the resistor R1. The
* 1 H coils give z a DC return and are open at the loop's frequencies.
vy11 y11 0 {vcm}
vy21 y21 0 {vcm}
vy31 y31 0 dc {vcm} ac 1
xd1 vdd 0 pd pdb y11 y21 y31 x1 z1 vcm vbn vbnc vbp vbpc ddcc
XR2 x1 vcm 0 sky130_fd_pr__res_high_po W=1.41 L={filter_r_length}
XC1 z1 0 sky130_fd_pr__cap_mim_m3_1 W={filter_c_side} L={filter_c_side}
l1 z1 vcm 1

vy32 y32 0 dc {vcm} ac 0
xd2 vdd 0 pd pdb vcm vcm y32 x2 z2 vcm vbn vbnc vbp vbpc ddcc
XR3 x2 vcm 0 sky130_fd_pr__res_high_po W=1.41 L={filter_r_length}
XC2 z2 0 sky130_fd_pr__cap_mim_m3_1 W={filter_c_side} L={filter_c_side}
l2 z2 vcm 1

vy33 y33 0 dc {vcm} ac 0
xd3 vdd 0 pd pdb vcm vcm y33 x3 z3 vcm vbn vbnc vbp vbpc ddcc
XR4 x3 vcm 0 sky130_fd_pr__res_high_po W=1.41 L={filter_r4_length}
XR1 z3 vcm 0 sky130_fd_pr__res_high_po W=1.41 L={filter_r_length}

xnext vddl 0 vcm x1 x2 x3 vcm next_stage

* HEADROOM REPLICAS
* Each device copies the terminal voltages of one device of xd1 through
* ideal sources, so it carries the same current and its Vdsat can be read
* here even when ddcc is an extracted netlist.
er1d r1d 0 xd1.p1 0 1
er1s r1s 0 xd1.tail1 0 1
XPR1 r1d y11 r1s 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2
er2d r2d 0 xd1.p2 0 1
XPR2 r2d y21 r1s 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2
er3d r3d 0 xd1.p3 0 1
er3s r3s 0 xd1.tail2 0 1
XPR3 r3d y31 r3s 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2
er4d r4d 0 xd1.p4 0 1
ex1c x1c 0 x1 0 1
XPR4 r4d x1c r3s 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2
eq1g q1g 0 xd1.pc1 0 1
eq2g q2g 0 xd1.pc2 0 1
eqo qo 0 xd1.out 0 1
eqm qm 0 xd1.mir 0 1
XCR1 qo q1g r1d 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4
XCR2 qm q1g r2d 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4
XCR3 qo q2g r3d 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4
XCR4 qm q2g r4d 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4
ep1s p1s 0 xd1.sm1 0 1
ep2s p2s 0 xd1.sm2 0 1
ep1d p1d 0 xd1.m1 0 1
ep2d p2d 0 xd1.m2 0 1
XMR1 p1d qm p1s vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4
XMR2 p2d qm p2s vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4
XKR1 qm vbpc p1d vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=4
XKR2 qo vbpc p2d vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=4
et1d t1d 0 xd1.tail1 0 1
et2d t2d 0 xd1.tail2 0 1
XTR1 t1d vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.9 W=40 nf=20
XTR2 t2d vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.9 W=40 nf=20

* PORT FIGURES
* x and z each return to VCM through a 0 V source, so their currents can be read.
vddc vddc 0 {vdd}
vcy1 cy1 0 dc {vcm} ac 0
vcy3 cy3 0 dc {vcm} ac 0
xc vddc 0 pd pdb cy1 vcm cy3 cx cz vcm vbn vbnc vbp vbpc ddcc
XRL cx cxl 0 sky130_fd_pr__res_high_po W=1.41 L={filter_r_length}
vcx cxl vcm 0
vcz cz czs 0
vczs czs 0 dc {vcm} ac 0
icx 0 cx dc 0 ac 0

.control
set num_threads=1
* Figures that outlive a plot are kept as shell variables.
op
let common = v(vcm)
let high = common + 0.075
let low = common - 0.075
let up = common + 0.175
let down = common - 0.175
set centre = "$&common"
set high = "$&high"
set low = "$&low"
set up = "$&up"
set down = "$&down"

* follower loops, one instance at a time
set pm = 1000
set ugf = 1e12
foreach n 1 2 3
  alter vy31 acmag = 0
  alter vy32 acmag = 0
  alter vy33 acmag = 0
  alter vy3$n acmag = 1
  ac dec 40 100k 3g
  let h = v(x$n)/v(y3$n)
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
    echo "pm$n = $&margin at $&f_unity Hz"
    if margin < $pm
      set pm = "$&margin"
    end
    if f_unity < $ugf
      set ugf = "$&f_unity"
    end
  else
    echo "loop $n: no unity-gain crossing"
    set pm = -999
  end
end
echo "pm_deg = $pm"
let ugf_mhz = $ugf/1e6
echo "ugf_mhz = $&ugf_mhz"

* incremental gain at 150 mV differential, as the loop gain at 5 MHz
* y1 up and y2 and y3 down by 75 mV: both pairs at 150 mV, common mode at VCM
alter vy31 acmag = 1
alter vy32 acmag = 0
alter vy33 acmag = 0
ac lin 1 5meg 5meg
let t0 = mag(v(x1)/v(y31)/(1-v(x1)/v(y31)))
set t0 = "$&t0"
alter vy11 dc = $high
alter vy21 dc = $low
alter vy31 dc = $low
ac lin 1 5meg 5meg
let t150 = mag(v(x1)/v(y31)/(1-v(x1)/v(y31)))
let ratio = t150/$t0
echo "gain150_ratio = $&ratio"
alter vy11 dc = $centre
alter vy21 dc = $centre
alter vy31 dc = $centre
alter vy31 acmag = 0

* headroom of tails, pairs, cascodes and mirror
* y3 at VCM plus 0.175 V, then minus 0.175 V, then y1 at VCM plus 0.175 V,
* the swing of a 300 mVpp tone. x follows each step and sources or sinks
* 17.5 uA into its resistor.
* Each margin is a Vds from node voltages less the Vdsat of its replica.
set worst = 10
foreach case 1 2 3
  alter vy11 dc = $centre
  alter vy31 dc = $up
  if $case eq 2
    alter vy31 dc = $down
  end
  if $case eq 3
    alter vy11 dc = $up
    alter vy31 dc = $centre
  end
  op
  let margin = vector(14)
  let margin[0] = v(xd1.p1) - v(xd1.tail1) - @m.xpr1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[1] = v(xd1.p2) - v(xd1.tail1) - @m.xpr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[2] = v(xd1.p3) - v(xd1.tail2) - @m.xpr3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[3] = v(xd1.p4) - v(xd1.tail2) - @m.xpr4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[4] = v(xd1.out) - v(xd1.p1) - @m.xcr1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[5] = v(xd1.mir) - v(xd1.p2) - @m.xcr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[6] = v(xd1.out) - v(xd1.p3) - @m.xcr3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[7] = v(xd1.mir) - v(xd1.p4) - @m.xcr4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[8] = v(xd1.sm1) - v(xd1.m1) - abs(@m.xmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[9] = v(xd1.sm2) - v(xd1.m2) - abs(@m.xmr2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[10] = v(xd1.m1) - v(xd1.mir) - abs(@m.xkr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[11] = v(xd1.m2) - v(xd1.out) - abs(@m.xkr2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[12] = v(xd1.tail1) - @m.xtr1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[13] = v(xd1.tail2) - @m.xtr2.msky130_fd_pr__nfet_01v8[vdsat]
  print margin
  let least = vecmin(margin)
  if least < $worst
    set worst = "$&least"
  end
end
alter vy11 dc = $centre
alter vy31 dc = $centre
let vds_margin_mv = 1000*$worst
echo "vds_margin_mv = $&vds_margin_mv"

* supply current of one conveyor
op
let idd_ua = -1e6*i(vddc)
echo "idd_ua = $&idd_ua"

* y to x and x to z at 1.59 MHz
alter vcy3 acmag = 1
ac lin 1 1.59meg 1.59meg
let w = 2*pi*1.59e6
let alpha = v(cx)/v(cy3)
let ix = i(vcx)
let iz = i(vcz)
let beta = iz/ix
let alpha_mag = mag(alpha)
let alpha_deg = 180*ph(alpha)/pi
let beta_mag = mag(beta)
let beta_deg = 180*ph(beta)/pi
let cx_ff = 1e15*imag((iz - ix)/v(cx))/w
echo "alpha_mag = $&alpha_mag"
echo "alpha_deg = $&alpha_deg"
echo "beta_mag = $&beta_mag"
echo "beta_deg = $&beta_deg"
echo "cx_ff = $&cx_ff"
alter vcy3 acmag = 0

* x output resistance
alter icx acmag = 1
ac lin 1 1.59meg 1.59meg
let w = 2*pi*1.59e6
let zx = 1/(1/v(cx) - i(vcx)/v(cx))
let rx_ohm = real(zx)
echo "rx_ohm = $&rx_ohm"
alter icx acmag = 0

* z output
alter vczs acmag = 1
ac lin 1 1.59meg 1.59meg
let w = 2*pi*1.59e6
let yz = -i(vczs)
let rz_kohm = 1e-3/real(yz)
let cz_ff = 1e15*imag(yz)/w
echo "rz_kohm = $&rz_kohm"
echo "cz_ff = $&cz_ff"
alter vczs acmag = 0

* y input
alter vcy1 acmag = 1
ac lin 1 1.59meg 1.59meg
let w = 2*pi*1.59e6
let cy_ff = 1e15*imag(-i(vcy1))/w
echo "cy_ff = $&cy_ff"
.endc
.end
