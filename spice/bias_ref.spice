.subckt bias_ref VDD VSS PD IREF ICHK RUN

* HEADER AND LOCAL PDB
XMH vddg PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPI pdb PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CORE
XM1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 vp vn src VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4 ad=0.87 as=1.16 pd=8.87 ps=11.16  ; K = 4
XR1 src VSS VSS sky130_fd_pr__res_high_po W=0.35 L=19  ; about 18 kOhm, 5 uA a branch at tt
XM3 vn vp vddg VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 vp vp vddg VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT SINKS
XMO1 IREF vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2x the core, 10 uA
XMO2 ICHK vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* nrun stays high until vn rises, so the kick ends and RUN rises together.
* The pull-up is two long devices in series, at most 1.2 uA at 1.98 V and
* -40 C against the 7 to 14 uA that XMS sinks. One alone matched XMS there.
XMU nrun PD nu VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2 nu PD VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS nrun vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2x XM1, sinks IREF once the core runs
XMK1 vp nrun kick VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls vp down until the core runs
XMK2 kick pdb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PD CLAMPS
XMCP vp pdb vddg VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN vn PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCR nrun pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RUN
XMPR RUN nrun VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR RUN nrun VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_ref
