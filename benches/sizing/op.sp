unit cell and mirror operating point at OUTP = 0.6 V and 0.4 V

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xmir IREF VBN VCAS VDD VSS mirror
xu OUTP OUTN GP GN VBN VCAS VSS unit_source

vgp GP 0 {vdd}
vgn GN 0 0
voutp OUTP 0 0.6
voutn OUTN 0 0.6

* same first guess as the unit benches
.nodeset v(VBN)=0.36 v(VCAS)=0.52

.control
set num_threads=1
op
let unit_ua = -i(voutp) * 1e6
let error_pct = (unit_ua / 20 - 1) * 100
let vbn = v(VBN)
let vcas = v(VCAS)
let vds_source = v(xu.sd)
let vdsat_source = @n.xu.xms.nsg13_lv_nmos[vdss]
let vds_cascode = v(xu.cs) - v(xu.sd)
let vdsat_cascode = @n.xu.xmc.nsg13_lv_nmos[vdss]
let vds_ref_source = v(xmir.r1)
let vds_ref_cascode = v(VBN) - v(xmir.r1)
let vds_ref_switch = v(IREF) - v(VBN)
let mirror_ua = -i(vdd) * 1e6
let bias_ua = mirror_ua - 20
print unit_ua error_pct vbn vcas vds_source vdsat_source vds_cascode vdsat_cascode
print vds_ref_source vds_ref_cascode vds_ref_switch mirror_ua bias_ua

alter voutp dc=0.4
op
let vcs_04 = v(xu.cs)
let vds_source_04 = v(xu.sd)
let vds_cascode_04 = v(xu.cs) - v(xu.sd)
let vdsat_cascode_04 = @n.xu.xmc.nsg13_lv_nmos[vdss]
print vcs_04 vds_source_04 vds_cascode_04 vdsat_cascode_04
.endc

.end
