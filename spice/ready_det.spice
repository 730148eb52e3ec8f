.subckt ready_det VDD VSS PD RUN ICHK IRPL READY

* HEADER
XMH VDDG PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOCAL PD INVERTER
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHECK CURRENT
* READY needs IRPL above 0.85 ICHK. The settled IRPL/ICHK ratio is 1.054 at
* ss_cold with a mismatch sigma of 4.5% (0.048), so the threshold lies 4.3
* sigma below it; 0.97 lay only 1.6 sigma below. Most of that sigma comes
* from the VBN diode and replica sink of bias_dist and the IREF and ICHK
* sinks of bias_ref; the six devices here give 1.6%.
* Low-threshold PMOS at W/L 5, so ICHK and IRPL sit 0.58 V up at ss_cold, as
* before: a standard-threshold diode put them at 0.15 V, with the ICHK sink
* at the edge of saturation. L = 6 um and 2.25 times the former area cut
* their threshold spread by a third, and ICHK still settles 0.15 us after
* release at ss_cold, inside the blanking.
XMP1 ICHK ICHK VDDG VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMP2 DEC ICHK VDDG VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=25.5 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58  ; 0.85 ICHK

* REPLICA CURRENT
XMP3 IRPL IRPL VDDG VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMP4 REP IRPL VDDG VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Four times the former area at the same W/L: 0.35% of the ratio each.
XMN1 REP REP VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 DEC REP VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PD CLAMPS
XMC1 ICHK PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 IRPL PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3 REP PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4 DEC PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLANKING
* Set by a poly and MIM product, so it spreads far less over corners than the
* IREF-limited settling of the lines that it must outlast (0.69 RC, about 0.53 us).
XMPR RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB RUN BLK VSS sky130_fd_pr__res_high_po W=0.35 L=190  ; 190 kOhm
XCB BLK VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45  ; 4.1 pF
XMD1 BLK PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; empty at once in PD
XMD2 BLK RUNB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; restart if RUN drops

XMPB1 BLANK BLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB1 BLANK BLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 BLANKB BLANK VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB2 BLANKB BLANK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC5 DEC BLANKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; not-ready while blanked

* DECISION BUFFER
XMPD1 DECB DEC VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND1 DECB DEC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 NRDY DECB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND2 NRDY DECB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY = NOR(NRDY, BLANK)
XMPO1 NOR1 NRDY VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 RDYI BLANK NOR1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO1 RDYI NRDY VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO2 RDYI BLANK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVER
XMPO3 RDYB RDYI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO3 RDYB RDYI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO4 READY RDYB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNO4 READY RDYB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ready READY VSS 50f  ; route to the macro pin

.ends ready_det
