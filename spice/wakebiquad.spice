.include $ROOT/spice/biquad.spice

.subckt wakebiquad VDD VSS PD VCM VIN1 VIN2 VIN3 HP BP BPN LP READY

xref VDD VSS PD IREF ICHK RUN bias_ref
xdist VDD VSS PD IREF PDB VBN VBNC VBP VBPC IRPL bias_dist
xready VDD VSS PD RUN ICHK IRPL READY ready_det
xfilter VDD VSS PD PDB VCM VIN1 VIN2 VIN3 HP BP BPN LP VBN VBNC VBP VBPC biquad

* WIRE LOADS
* The bias lines cross the three conveyors, about 300 um each.
Cw_vbn VBN VSS 60f
Cw_vbnc VBNC VSS 60f
Cw_vbp VBP VSS 60f
Cw_vbpc VBPC VSS 60f
Cw_pdb PDB VSS 60f
Cw_pd PD VSS 80f
Cw_iref IREF VSS 20f
Cw_ichk ICHK VSS 20f
Cw_irpl IRPL VSS 20f

.ends wakebiquad
