release unit cell current for one mismatch sample, both outputs at 0.6 V

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xmir IREF VBN VCAS VDD VSS mirror
xu DB PH PHB OUTP OUTN VBN VCAS VDD VSS release_unit

* the release stage transparent, and the data line low so that the unit steers into OUTP
vph PH 0 {vdd}
vphb PHB 0 0
vdb DB 0 0
voutp OUTP 0 0.6
voutn OUTN 0 0.6

* a first guess for the bias nodes, as in the unit_source benches
.nodeset v(VBN)=0.36 v(VCAS)=0.52

.control
set num_threads=1
op
let unit_ua = -i(voutp) * 1e6
print unit_ua
.endc

.end
