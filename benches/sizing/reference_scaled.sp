reference branch with W and L scaled instead of series and parallel unit devices

* same stack as the mirror in cells.sp, every device of the reference branch scaled
* in W and L by k, so the branch keeps the unit's W/L at k^2 unit areas
.subckt mirror_k8 IREF VBN VCAS VDD VSS
xrw IREF VDD VBN VSS sg13_lv_nmos w=14.14u l=0.37u ng=2
xrc VBN VCAS r1 VSS sg13_lv_nmos w=56.57u l=2.83u ng=6
xrs r1 VBN VSS VSS sg13_lv_nmos w=50.91u l=12.73u ng=6
xmb1 pb VBN VSS VSS sg13_lv_nmos w=2.25u l=4.5u ng=1
xmp1 pb pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmp2 VCAS pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmb2 VCAS VCAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1
.ends mirror_k8

* k = 2 keeps every length inside the model's range of 0.13 um to 10 um
.subckt mirror_k4 IREF VBN VCAS VDD VSS
xrw IREF VDD VBN VSS sg13_lv_nmos w=10u l=0.26u ng=1
xrc VBN VCAS r1 VSS sg13_lv_nmos w=40u l=2u ng=4
xrs r1 VBN VSS VSS sg13_lv_nmos w=36u l=9u ng=4
xmb1 pb VBN VSS VSS sg13_lv_nmos w=2.25u l=4.5u ng=1
xmp1 pb pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmp2 VCAS pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmb2 VCAS VCAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1
.ends mirror_k4

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
irefa VDD IREFA 20u
irefb VDD IREFB 20u
xmir IREF VBN VCAS VDD VSS mirror
xmira IREFA VBNA VCASA VDD VSS mirror_k8
xmirb IREFB VBNB VCASB VDD VSS mirror_k4
xu OUTP OUTN GP GN VBN VCAS VSS unit_source
xua OUTPA OUTNA GP GN VBNA VCASA VSS unit_source
xub OUTPB OUTNB GP GN VBNB VCASB VSS unit_source

vgp GP 0 {vdd}
vgn GN 0 0
voutp OUTP 0 0.6
voutn OUTN 0 0.6
voutpa OUTPA 0 0.6
voutna OUTNA 0 0.6
voutpb OUTPB 0 0.6
voutnb OUTNB 0 0.6

.control
set num_threads=1
op
let error_series_pct = (-i(voutp) / 20u - 1) * 100
let error_k8_pct = (-i(voutpa) / 20u - 1) * 100
let error_k4_pct = (-i(voutpb) / 20u - 1) * 100
let vbn_series = v(VBN)
let vbn_k8 = v(VBNA)
let vbn_k4 = v(VBNB)
let vth_unit = @n.xu.xms.nsg13_lv_nmos[vth]
let vth_k8 = @n.xmira.xrs.nsg13_lv_nmos[vth]
let vth_k4 = @n.xmirb.xrs.nsg13_lv_nmos[vth]
print error_series_pct error_k8_pct error_k4_pct vbn_series vbn_k8 vbn_k4 vth_unit vth_k8 vth_k4
.endc

.end
