.subckt ddcc VDD VSS PD PDB Y1 Y2 Y3 X Z ZREF VBN VBNC VBP VBPC

* HEADER AND LOCAL PD INVERTER
XMH vddg PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2  ; under 20 mV at ss_cold
XMPI pdl PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI pdl PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT PAIRS
* Both pairs are alike, so their large-signal curves cancel in x - y3 = y1 - y2.
* W/L of 2 keeps 2I/gm near 0.28 V for the 150 mV peaks, and the 50 um2 gates
* hold the pair offset near 1.1 mV while keeping Cy under 0.2 pF.
XM1 out Y1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 mir Y2 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM3 out Y3 tail2 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4 mir X tail2 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* TAILS
XMT1 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  ; 4 units, 40 uA
XMT2 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* MIRROR LOAD
* Same 12 um finger and density as the drivers (40 uA on 48 um, 50 uA on 60 um).
XMP1 mir mir vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMP2 out mir vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* X STAGE
XMDX dx out vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74  ; 50 uA
XMCX X VBPC dx VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSX sx VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  ; 5 units
XMKX X VBNC sx VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* Z STAGE
XMDZ dz out vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
XMCZ Z VBPC dz VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSZ sz VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMKZ Z VBNC sz VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* COMPENSATION
* The Miller capacitor's current comes from the x driver and is copied into z,
* so it also pulls fo down by a capacitor ratio that tracks the filter's MIM.
* Rc moves the Miller zero into the left half-plane, near 50 MHz.
XRC out cc VSS sky130_fd_pr__res_high_po W=1.41 L=50.9  ; 12 kOhm
XCC cc X sky130_fd_pr__cap_mim_m3_1 W=12 L=12  ; 0.29 pF

* POWER-DOWN CLAMPS
XMKO out pdl vddg VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKM mir pdl vddg VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Z HOLD
* Released with PDB, 0.3 to 0.5 us after PD, once the bias lines are nearly up.
* At 1.62 V the NMOS half has 0.62 V of drive and is off, so the PMOS alone
* holds z there, at a few kOhm.
XMPH pdh PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNH pdh PDB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMZN Z pdh ZREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; under 1 kOhm at tt
XMZP Z PDB ZREF VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* WIRE LOADS
Cw_out out VSS 10f
Cw_mir mir VSS 5f

.ends ddcc
