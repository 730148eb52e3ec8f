.subckt bias_dist VDD VSS PD IREF PDB VBN VBNC VBP VBPC IRPL

* HEADER
XMH VDDG PDI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32  ; carries the boost too

* PD BUFFER
XMPD1 PDX PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND1 PDX PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 PDI PDX VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND2 PDI PDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3 PDBI PDI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND3 PDBI PDI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE INPUT
* L = 4 um, because the VBN copy sits 0.3 to 0.6 V lower than the diode.
XMPI IREF IREF VDDG VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* VBN LINE
XMPN VBN IREF VDDG VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.9 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* VBNC LINE
XMPC VBNC IREF VDDG VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNCT VBNC VBNC NCS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cascode replica
XMNCB NCS VBNC SNU VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets sink Vds
XRNC SNU VSS VSS sky130_fd_pr__res_high_po W=1.41 L=53.1  ; 12.5 kOhm, the drivers' 2.5 kOhm drop at a fifth of their current

* VBP LINE
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.9 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMPP VBP VBP VDDG VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VBPC LINE
XMNQ VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.9 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMPQT VBPC VBPC PQS VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  ; mirror cascode at a quarter of its current
XMPQB PQS VBPC SQU VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; in triode, sets the mirror's Vsd
XRPQ VDDG SQU VSS sky130_fd_pr__res_high_po W=1.41 L=64.0  ; 15 kOhm, the mirror's 0.15 V drop at a quarter of its current

* BOOST WINDOW
* CAPN is emptied at once in PD, so a short PD pulse still gives a full window.
XRW PDBI CAPN VSS sky130_fd_pr__res_high_po W=0.35 L=300
XCW CAPN VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMDW CAPN PDI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPW1 NORM PDI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPW2 BSTX CAPN NORM VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNW1 BSTX PDI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNW2 BSTX CAPN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPW3 BSTB BSTX VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNW3 BSTB BSTX VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPW4 BST BSTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNW4 BST BSTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST COPIES
* Each line gets NB more copies of both its feed and its diode, so the
* boosted line sits near its final voltage when the window ends. On the
* drawn core VBPC still steps by up to 14% there. The switches sit in the
* sources, where their gate drive is full and their charge does not land
* on the line.
XMPNB VBN IREF SPN VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMSPN SPN BSTB VDDG VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMNNB VBN VBN SNN VSS sky130_fd_pr__nfet_01v8 L=0.9 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XMSNN SNN BST VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

XMPCB VBNC IREF SPC VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMSPC SPC BSTB VDDG VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMNCTB VBNC VBNC NCSB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMNCBB NCSB VBNC SNCR VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XRNCB SNCR SNC VSS sky130_fd_pr__res_high_po W=1.41 L=39.6
XMSNC SNC BST VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

XMNPB VBP VBN SNP VSS sky130_fd_pr__nfet_01v8 L=0.9 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XMSNP SNP BST VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPPB VBP VBP SPP VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMSPP SPP BSTB VDDG VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

XMNQB VBPC VBN SNQ VSS sky130_fd_pr__nfet_01v8 L=0.9 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XMSNQ SNQ BST VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPQTB VBPC VBPC PQSB VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=48 nf=8 ad=6.96 as=7.83 pd=55.74 ps=62.7
XMPQBB PQSB VBPC SPQR VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=3.48 pd=22.9 ps=27.48
XRPQB SPQ SPQR VSS sky130_fd_pr__res_high_po W=1.41 L=15.1
XMSPQ SPQ BSTB VDDG VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* REPLICA SINK
* Settled, IRPL sits 6 to 10% above ICHK over the corners, so READY's
* threshold in ready_det, 0.85 ICHK, is crossed on the steep part of the RC
* rise and not on its tail.
XRR VBN RG VSS sky130_fd_pr__res_high_po W=0.35 L=160
XCR RG VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMNR IRPL RG VSS VSS sky130_fd_pr__nfet_01v8 L=0.9 W=8.4 nf=4 ad=1.218 as=1.827 pd=9.56 ps=14.34  ; 5% over the unit

* CONVEYOR RELEASE
* PDB rises about twice the boost window after release. Until then the
* conveyors keep z on ZREF, so the integrating capacitors do not take the
* currents of loops that are still settling on rising bias lines.
XRH PDBI CAPH VSS sky130_fd_pr__res_high_po W=0.35 L=600
XCH CAPH VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XMDH CAPH PDI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH1 HOLD CAPH VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH1 HOLD CAPH VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR1 PRN PDI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPR2 PDB HOLD PRN VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  ; 0.15 pF load
XMNR1 PDB PDI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR2 PDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN CLAMPS
XMKI IREF PDBI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN VBN PDI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKNC VBNC PDI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP VBP PDBI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKPC VBPC PDBI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKR RG PDI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_dist
