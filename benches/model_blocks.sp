* conveyor figures under the filter's loads, for the model
.include $ROOT/benches/fixture.spice

* SUPPLY, VCM AND BIAS
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
xref vdd 0 pd iref ichk run bias_ref
xdist vdd 0 pd iref pdb vbn vbnc vbp vbpc irpl bias_dist
XMCK ichk ichk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMRP irpl irpl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CONVEYORS
* Each x drives its own filter resistor through a sense source, with the pin's
* wire and the next stage, and each z is held at VCM by a source that also
* reads its current. The passives' sizes are the filter's, set by the model.
vy11 y11 0 dc {vcm} ac 0
vy12 y12 0 dc {vcm} ac 0
vy13 y13 0 dc {vcm} ac 0
xd1 vdd 0 pd pdb y11 y12 y13 x1 z1 vcm vbn vbnc vbp vbpc ddcc
vsx1 x1 xr1 0
XR2 xr1 vcm 0 sky130_fd_pr__res_high_po W={w_r2} L={l_r2}
cwx1 x1 0 {cw_hp}
ix1 0 x1 dc 0 ac 0
vz1 z1 0 dc {vcm} ac 0

vy21 y21 0 dc {vcm} ac 0
vy22 y22 0 dc {vcm} ac 0
vy23 y23 0 dc {vcm} ac 0
xd2 vdd 0 pd pdb y21 y22 y23 x2 z2 vcm vbn vbnc vbp vbpc ddcc
vsx2 x2 xr2 0
XR3 xr2 vcm 0 sky130_fd_pr__res_high_po W={w_r3} L={l_r3}
cwx2 x2 0 {cw_bp}
ix2 0 x2 dc 0 ac 0
vz2 z2 0 dc {vcm} ac 0

vy31 y31 0 dc {vcm} ac 0
vy32 y32 0 dc {vcm} ac 0
vy33 y33 0 dc {vcm} ac 0
xd3 vdd 0 pd pdb y31 y32 y33 x3 z3 vcm vbn vbnc vbp vbpc ddcc
vsx3 x3 xr3 0
XR4 xr3 vcm 0 sky130_fd_pr__res_high_po W={w_r4} L={l_r4}
cwx3 x3 0 {cw_bpn}
ix3 0 x3 dc 0 ac 0
vz3 z3 0 dc {vcm} ac 0

* NEXT STAGE
* Its fourth input stands for the one on LP, so that input's admittance is read.
vn4 n4 0 dc {vcm} ac 0
xnext vddl 0 vcm x1 x2 x3 n4 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* The three conveyors are excited together, since they share only bias lines.

* y to x, x to z and y admittance, one port at a time
foreach p 1 2 3
  alter vy1$p acmag = 1
  alter vy2$p acmag = 1
  alter vy3$p acmag = 1
  ac lin 16 1meg 2.5meg
  foreach k 1 2 3
    let vx_re = real(v(x$k))
    let vx_im = imag(v(x$k))
    let ir_re = real(i(vsx$k))
    let ir_im = imag(i(vsx$k))
    let iz_re = real(i(vz$k))
    let iz_im = imag(i(vz$k))
    let iy_re = real(-i(vy$k$p))
    let iy_im = imag(-i(vy$k$p))
    wrdata y{$k}{$p}.dat vx_re vx_im ir_re ir_im iz_re iz_im iy_re iy_im
  end
  alter vy1$p acmag = 0
  alter vy2$p acmag = 0
  alter vy3$p acmag = 0
end

* x output, a unit current into each x
alter ix1 acmag = 1
alter ix2 acmag = 1
alter ix3 acmag = 1
ac lin 16 1meg 2.5meg
foreach k 1 2 3
  let vx_re = real(v(x$k))
  let vx_im = imag(v(x$k))
  let ir_re = real(i(vsx$k))
  let ir_im = imag(i(vsx$k))
  wrdata x{$k}.dat vx_re vx_im ir_re ir_im
end
alter ix1 acmag = 0
alter ix2 acmag = 0
alter ix3 acmag = 0

* z outputs and the next stage's input on LP, a unit voltage on each
alter vz1 acmag = 1
alter vz2 acmag = 1
alter vz3 acmag = 1
alter vn4 acmag = 1
ac lin 16 1meg 2.5meg
foreach k 1 2 3
  let iz_re = real(-i(vz$k))
  let iz_im = imag(-i(vz$k))
  wrdata z{$k}.dat iz_re iz_im
end
let iy_re = real(-i(vn4))
let iy_im = imag(-i(vn4))
wrdata next.dat iy_re iy_im
echo "blocks done"
.endc
.end
