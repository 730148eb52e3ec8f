* FILTER SIZES
* Global, so that the benches which load a conveyor as the filter does take
* the same passives.
.param filter_r_length = {(10e3 - 278) / 230.3}  ; 10 kOhm at W = 1.41 um
.param filter_r4_length = 49.5  ; 11.7 kOhm
.param filter_c_side = 67.9  ; 9.2 pF

.subckt biquad VDD VSS PD PDB VCM VIN1 VIN2 VIN3 HP BP BPN LP VBN VBNC VBP VBPC r1=10k r23=10k

* CONVEYORS
* x1 = VIN1 - LP + D into R2, copied into C1 at A
xc1 VDD VSS PD PDB VIN1 LP D HP A VCM VBN VBNC VBP VBPC ddcc
* x2 = A + VIN3 into R3, copied into C2 at B (LP)
xc2 VDD VSS PD PDB A VCM VIN3 BP LP VCM VBN VBNC VBP VBPC ddcc
* x3 = VIN2 - A into R4, copied into R1 at D
xc3 VDD VSS PD PDB VIN2 A VCM BPN D VCM VBN VBNC VBP VBPC ddcc

* RESISTORS
* W = 1.41 um gives 230 Ohm per um plus 278 Ohm of heads at tt, so 42.2 um is 10 kOhm.
XR1 D VCM VSS sky130_fd_pr__res_high_po W=1.41 L={(r1-278)/230.3}
XR2 HP VCM VSS sky130_fd_pr__res_high_po W=1.41 L={(r23-278)/230.3}
XR3 BP VCM VSS sky130_fd_pr__res_high_po W=1.41 L={(r23-278)/230.3}
XR4 BPN VCM VSS sky130_fd_pr__res_high_po W=1.41 L={filter_r4_length}

* INTEGRATING CAPACITORS
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W={filter_c_side} L={filter_c_side}
XC2 LP VSS sky130_fd_pr__cap_mim_m3_1 W={filter_c_side} L={filter_c_side}

* WIRE LOADS
Cw_a A VSS 40f  ; z1 to C1 and two y inputs
Cw_lp LP VSS 40f  ; z2 to C2, y2 of xc1 and the pin
Cw_d D VSS 20f
Cw_hp HP VSS 30f
Cw_bp BP VSS 30f
Cw_bpn BPN VSS 30f
Cw_vcm VCM VSS 60f  ; returns of R1 to R4 and the z holds

.ends biquad
