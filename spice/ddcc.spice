.subckt ddcc VDD VSS PD PDB Y1 Y2 Y3 X Z ZREF VBN VBNC VBP VBPC

* HEADER
XMH vddg PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=10 ad=14.5 as=15.95 pd=220 ps=242  ; under 20 mV at ss_cold

* INPUT PAIRS
XM1 out Y1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 mir Y2 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3 out Y3 tail2 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 mir X tail2 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TAILS
XMT1 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=5 ad=1.16 as=1.74 pd=12.32 ps=18.48  ; 5 units
XMT2 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=5 ad=1.16 as=1.74 pd=12.32 ps=18.48

* MIRROR LOAD
XMP1 mir mir vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6 ad=7.83 as=10.44 pd=70.44 ps=93.92
XMP2 out mir vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6 ad=7.83 as=10.44 pd=70.44 ps=93.92

* X STAGE
XMDX dx out vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6 ad=7.83 as=10.44 pd=70.44 ps=93.92  ; matches the mirror density
XMCX X VBPC dx VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=5 ad=2.32 as=3.48 pd=24.64 ps=36.96  ; keeps dx level with dz
XMSX sx VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=5 ad=1.16 as=1.74 pd=12.32 ps=18.48
XMKX X VBNC sx VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.16 as=1.74 pd=12.32 ps=18.48

* Z STAGE
XMDZ dz out vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=6 ad=7.83 as=10.44 pd=70.44 ps=93.92
XMCZ Z VBPC dz VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=5 ad=2.32 as=3.48 pd=24.64 ps=36.96
XMSZ sz VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=5 ad=1.16 as=1.74 pd=12.32 ps=18.48
XMKZ Z VBNC sz VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.16 as=1.74 pd=12.32 ps=18.48

* COMPENSATION
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* POWER-DOWN CLAMPS
XMKO out PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKM mir PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Z HOLD
XMZN Z PD ZREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZP Z PDB ZREF VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ddcc
