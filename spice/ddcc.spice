.subckt ddcc VDD VSS PD PDB Y1 Y2 Y3 X Z ZREF VBN VBNC VBP VBPC

* HEADER AND LOCAL PD INVERTER
XMH vddg PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2  ; under 20 mV at ss_cold
XMPI pdl PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI pdl PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT PAIRS
* Both pairs are alike, so their large-signal curves cancel in x - y3 = y1 - y2.
* W/L of 2 keeps 2I/gm near 0.28 V for the 150 mV peaks, and the 50 um2 gates
* hold the pair offset near 1.1 mV while keeping Cy under 0.2 pF.
XM1 p1 Y1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 p2 Y2 tail1 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM3 p3 Y3 tail2 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4 p4 X tail2 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PAIR CASCODES
* out rests near 0.85 V and mir near 1.0 V, and the swing between them would
* reach the pairs through their gds as offset. The cascodes hold both drains
* of a pair at the same Vds above its own tail. L = 0.5 um and W = 40 um keep
* their Vgs and Vdsat low when one side takes the whole tail at 175 mV.
XQ1 out pc1 p1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16
XQ2 mir pc1 p2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16
XQ3 out pc2 p3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16
XQ4 mir pc2 p4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16

* CASCODE BIAS, ONE A TAIL
* The replica rides on its tail, so pc follows the common mode of the inputs.
* Its 10 uA returns through the tail, which is sized one unit larger for it.
* The diode is a pair device at half its width, so at 10 uA its overdrive is
* a pair device's at 20 uA. The pair Vds then follows the pair's own
* overdrive over the corners, and the smaller I Rq, which spreads three times
* from ss_cold to ff_hot with IREF, no longer lifts the pair drains into the
* out side's room at ff_hot. Rq is drawn at the width of the reference
* resistor, so I Rq keeps that resistor's process spread.
XMB1 pc1 VBP vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 10 uA, L = 1.5 um so the supply moves it less
XMQ1 pc1 pc1 rq1 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=5 nf=2 ad=1.45 as=0.725 pd=12.9 ps=6.45  ; pair replica
XRQ1 rq1 tail1 VSS sky130_fd_pr__res_high_po W=0.35 L=11.2  ; 12 kOhm
XMB2 pc2 VBP vddg VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQ2 pc2 pc2 rq2 VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=5 nf=2 ad=1.45 as=0.725 pd=12.9 ps=6.45
XRQ2 rq2 tail2 VSS sky130_fd_pr__res_high_po W=0.35 L=11.2

* TAILS
* The VBN unit is W/L 8/0.9 at 10 uA. Half the former width density lowered
* the tails' Vdsat at ff_hot from 0.18 to 0.14 V, and the shorter L gives the
* second tail the last few millivolts at ss devices with low resistors.
XMT1 tail1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.9 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38  ; 5 units, 50 uA
XMT2 tail2 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.9 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* MIRROR LOAD
* Degeneration of gm R near 1.4 cuts the mirror's offset term 2.7 times.
* The low-voltage cascodes keep out and mir off the mirror drains.
XMP1 m1 mir sm1 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMP2 m2 mir sm2 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XRM1 vddg sm1 VSS sky130_fd_pr__res_high_po W=5.73 L=65  ; 3.75 kOhm, 0.15 V at 40 uA
XRM2 vddg sm2 VSS sky130_fd_pr__res_high_po W=5.73 L=65
XMC1 mir VBPC m1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMC2 out VBPC m2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* STANDING-CURRENT REFERENCE
* One diode sets the top sources of x and z alike, so only those two devices
* and their resistors carry the x-to-z mismatch at the top.
XMRN pref VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.9 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  ; 10 uA
XMRP pref pref srp VDD sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; one fifth of a source
XRRP vddg srp VSS sky130_fd_pr__res_high_po W=2.85 L=169.5  ; 20 kOhm, five sources' worth

* SOURCE GATE FILTER
* The reference chain's current noise, copied five times into the x source,
* set half of the BP noise. The sources' gates therefore sit behind a 140 kHz
* low-pass. Their own gate capacitance is bootstrapped by the degeneration
* and does not filter, so the MIM does.
XRF pref preff VSS sky130_fd_pr__res_high_po W=0.35 L=560  ; 600 kOhm
XCF preff vddg sky130_fd_pr__cap_mim_m3_1 W=30 L=30  ; 1.9 pF
XMF pref pdh preff VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; shorts XRF until PDB

* Hold-time charge path
* XCF starts each release at vddg, and XMRN's 10 uA alone would leave the
* sources nearly off at PDB. Until PDB a diode and a sink at five times the
* reference's size join pref, so the node charges six times faster at its
* final voltage and nothing steps when they let go.
XMBD pbd pbd sbd VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  ; a source's size
XRBD vddg sbd VSS sky130_fd_pr__res_high_po W=2.85 L=33.9  ; 4 kOhm
XMSD pbd pdh pref VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS nbs VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.9 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38  ; 5 units, 50 uA
XMSS nbs pdh pref VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* X STAGE
* nfet_01v8 drivers at 3.4 mV um, degenerated by 2.5 kOhm, set the x and z
* currents far better than the former pfet_01v8_lvt drivers at 10.9 mV um.
XMSX X preff ssx VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  ; 50 uA
XRSX vddg ssx VSS sky130_fd_pr__res_high_po W=2.85 L=33.9  ; 4 kOhm
XMKX X VBNC dx VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMDX dx out sdx VSS sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XRDX sdx VSS VSS sky130_fd_pr__res_high_po W=2.85 L=20.7  ; 2.5 kOhm

* Z STAGE
XMSZ Z preff ssz VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XRSZ vddg ssz VSS sky130_fd_pr__res_high_po W=2.85 L=33.9
XMKZ Z VBNC dz VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMDZ dz out sdz VSS sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XRDZ sdz VSS VSS sky130_fd_pr__res_high_po W=2.85 L=20.7

* COMPENSATION
* The Miller capacitor's current comes from the x driver and is copied into z,
* so it also pulls fo down by a capacitor ratio that tracks the filter's MIM.
* Rc moves the Miller zero into the left half-plane. Both are sized on the
* extracted layout, whose coupling between out, mir and X peaks HP otherwise.
XRC out cc VSS sky130_fd_pr__res_high_po W=1.41 L=42.0  ; 10 kOhm
XCC cc X sky130_fd_pr__cap_mim_m3_1 W=24 L=24  ; 1.15 pF

* POWER-DOWN CLAMPS
* The drivers are NMOS, so out is pulled to VSS. mir and pref go to the gated
* rail, which falls with the header and cannot feed VDD back into the mirror.
XMKO out PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKM mir pdl vddg VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKR pref pdl vddg VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Z HOLD
* Released with PDB, 0.3 to 0.6 us after PD, once the bias lines are nearly up.
* At 1.62 V the NMOS half has 0.62 V of drive and is off, so the PMOS alone
* holds z there. It is a low-threshold device because a standard one with
* 1.0 V of drive barely conducts when cold and lets the bias boost reach the
* integrating capacitors.
XMPH pdh PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNH pdh PDB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMZN Z pdh ZREF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; under 1 kOhm at tt
XMZP Z PDB ZREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends ddcc
