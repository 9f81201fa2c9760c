bitwise_dac full-scale current, code 15 with the phase pulses held high

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xdac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS bitwise_dac

vd3 D3 0 {vdd}
vd2 D2 0 {vdd}
vd1 D1 0 {vdd}
vd0 D0 0 {vdd}
vph1 PH1 0 {vdd}
vph2 PH2 0 {vdd}
vph3 PH3 0 {vdd}
vph1b PH1B 0 0
vph2b PH2B 0 0
vph3b PH3B 0 0

voutp OUTP 0 0.6
voutn OUTN 0 0.6

* the mirror's inner nodes need a first guess; with KLU the extracted block's operating point took
* 6.5 s at ss where the default solver took 79 s, with the same current
.option klu
.nodeset v(xdac.xarray.xmirror.pbias)=0.6 v(xdac.xarray.xmirror.r1)=0.21 v(xdac.xarray.VBN)=0.36 v(xdac.xarray.VCAS)=0.52 v(IREF)=0.37

.control
set num_threads=1
op
let ifs_ua = -i(voutp) * 1e6
print ifs_ua
.endc

.end
