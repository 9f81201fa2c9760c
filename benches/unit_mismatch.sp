unit cell current for one mismatch sample, both outputs at 0.6 V

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xmir IREF VBN VCAS VDD VSS mirror
xu OUTP OUTN GP GN VBN VCAS VSS unit_source

vgp GP 0 {vdd}
vgn GN 0 0
voutp OUTP 0 0.6
voutn OUTN 0 0.6

* a first guess for the bias nodes, because some mismatch samples otherwise
* reach the operating point only by source stepping
.nodeset v(VBN)=0.36 v(VCAS)=0.52

.control
set num_threads=1
op
let unit_ua = -i(voutp) * 1e6
print unit_ua
.endc

.end
