.subckt bias_dist VDD VSS PD IREF PDB VBN VBNC VBP VBPC IRPL
R1 VDD VSS 1meg
.ends
