* noise of one conveyor, for the model
* The x load is a noiseless conductance and the z current is read as a
* voltage through a unit transresistance, so both spectra are the conveyor's
* own and its bias's.

* SUPPLY, VCM AND BIAS
vsup vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
xref vdd 0 pd iref ichk run bias_ref
xdist vdd 0 pd iref pdb vbn vbnc vbp vbpc irpl bias_dist
XMCK ichk ichk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMRP irpl irpl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CONVEYOR IN THE SECOND PLACE
vy1 y1 0 dc {vcm} ac 1
vy2 y2 0 {vcm}
vy3 y3 0 {vcm}
xd vdd 0 pd pdb y1 y2 y3 x z vcm vbn vbnc vbp vbpc ddcc
gload x vcm x vcm {g_x}
cwx x 0 {cw_x}
vz z 0 {vcm}
hz zn 0 vz 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(x) vy1 dec 20 10k 10meg 1
setplot noise1
let en_x = onoise_spectrum
wrdata noise_x.dat en_x
set filetype=ascii
write noise_x_parts.raw
setplot previous
noise v(zn) vy1 dec 20 10k 10meg 1
setplot noise3
let in_z = onoise_spectrum
wrdata noise_z.dat in_z
write noise_z_parts.raw
echo "noise done"
.endc
.end
