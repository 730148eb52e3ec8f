* Next stage of every output: the y input of another conveyor, with its own bias
.subckt next_stage VDD VSS VCM IN1 IN2 IN3 IN4

xref VDD VSS VSS IREF ICHK RUN bias_ref
xdist VDD VSS VSS IREF PDB VBN VBNC VBP VBPC IRPL bias_dist
XMT1 ICHK ICHK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 IRPL IRPL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xy1 VDD VSS VSS PDB IN1 VCM VCM X1 Z1 VCM VBN VBNC VBP VBPC ddcc
xy2 VDD VSS VSS PDB IN2 VCM VCM X2 Z2 VCM VBN VBNC VBP VBPC ddcc
xy3 VDD VSS VSS PDB IN3 VCM VCM X3 Z3 VCM VBN VBNC VBP VBPC ddcc
xy4 VDD VSS VSS PDB IN4 VCM VCM X4 Z4 VCM VBN VBNC VBP VBPC ddcc
XRX1 X1 VCM VSS sky130_fd_pr__res_high_po W=1.41 L=42.2
XRX2 X2 VCM VSS sky130_fd_pr__res_high_po W=1.41 L=42.2
XRX3 X3 VCM VSS sky130_fd_pr__res_high_po W=1.41 L=42.2
XRX4 X4 VCM VSS sky130_fd_pr__res_high_po W=1.41 L=42.2
XRZ1 Z1 VCM VSS sky130_fd_pr__res_high_po W=1.41 L=42.2
XRZ2 Z2 VCM VSS sky130_fd_pr__res_high_po W=1.41 L=42.2
XRZ3 Z3 VCM VSS sky130_fd_pr__res_high_po W=1.41 L=42.2
XRZ4 Z4 VCM VSS sky130_fd_pr__res_high_po W=1.41 L=42.2

* route from the macro pin to the next stage
Cw1 IN1 VSS 30f
Cw2 IN2 VSS 30f
Cw3 IN3 VSS 30f
Cw4 IN4 VSS 30f

.ends next_stage
