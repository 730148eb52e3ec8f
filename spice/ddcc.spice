.subckt ddcc VDD VSS PD PDB Y1 Y2 Y3 X Z ZREF VBN VBNC VBP VBPC rc=6k cw=11 wp=14

* HEADER
XMH vddg PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2  ; under 20 mV at ss_cold

* INPUT PAIRS
* Two pairs of one size, so their large-signal curves cancel in x - y3 = y1 - y2.
* W/L of 2 keeps the overdrive near 0.18 V at ss_cold for the 150 mV peaks.
XM1 out Y1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W={wp} nf=2 ad={wp*0.145} as={wp*0.29} pd={wp+2*0.29} ps={2*wp+4*0.29}
XM2 mir Y2 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W={wp} nf=2 ad={wp*0.145} as={wp*0.29} pd={wp+2*0.29} ps={2*wp+4*0.29}
XM3 out Y3 tail2 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W={wp} nf=2 ad={wp*0.145} as={wp*0.29} pd={wp+2*0.29} ps={2*wp+4*0.29}
XM4 mir X tail2 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W={wp} nf=2 ad={wp*0.145} as={wp*0.29} pd={wp+2*0.29} ps={2*wp+4*0.29}

* TAILS
XMT1 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  ; 8 units
XMT2 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* MIRROR LOAD
* Same finger as the drivers, 8 against 5, so the drivers run at the mirror's density.
XMP1 mir mir vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=8 ad=13.9 as=17.4 pd=98.32 ps=122.9
XMP2 out mir vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=8 ad=13.9 as=17.4 pd=98.32 ps=122.9

* X STAGE
XMDX dx out vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=5 ad=10.4 as=10.4 pd=73.74 ps=73.74  ; 50 uA
XMCX X VBPC dx VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  ; holds dx level with dz
XMSX sx VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMKX X VBNC sx VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* Z STAGE
XMDZ dz out vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=5 ad=10.4 as=10.4 pd=73.74 ps=73.74
XMCZ Z VBPC dz VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSZ sz VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMKZ Z VBNC sz VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* COMPENSATION
* Miller capacitor from the first stage to x. Its current comes from the x
* driver and is copied into z, which pulls fo down by a capacitor ratio.
XRC out cc VSS sky130_fd_pr__res_high_po W=1.41 L={(rc-278)/230.3}
XCC cc X sky130_fd_pr__cap_mim_m3_1 W={cw} L={cw}

* POWER-DOWN CLAMPS
XMKO out PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKM mir PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Z HOLD
XMZN Z PD ZREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZP Z PDB ZREF VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
Cw_out out VSS 10f
Cw_mir mir VSS 5f

.ends ddcc
