release unit cell compliance, OUTP swept from 0.4 V to 0.8 V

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
dc voutp 0.4 0.8 0.01
let iout = -i(voutp)
meas dc iref06 find iout at=0.6
let span_pct = (vecmax(iout) - vecmin(iout)) / iref06 * 100
print span_pct
.endc

.end
