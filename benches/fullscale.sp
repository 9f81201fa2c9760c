bitwise_dac full-scale current, code 15 with the phase pulses held high

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xdac OUTP OUTN D3 D2 D1 D0 PH1 PH2 PH3 IREF VDD VSS bitwise_dac

vd3 D3 0 {vdd}
vd2 D2 0 {vdd}
vd1 D1 0 {vdd}
vd0 D0 0 {vdd}
vph1 PH1 0 {vdd}
vph2 PH2 0 {vdd}
vph3 PH3 0 {vdd}

voutp OUTP 0 0.6
voutn OUTN 0 0.6

* the mirror's and the latches' inner nodes need a first guess at code 15, or the operating
* point takes gmin stepping (140 s on the extracted block instead of a few)
.nodeset v(xdac.xarray.xmirror.pbias)=0.6 v(xdac.xarray.xmirror.r1)=0.21 v(xdac.xarray.VBN)=0.36 v(xdac.xarray.VCAS)=0.52 v(IREF)=0.37
+ v(xdac.xl3.db)=0 v(xdac.xl3.phb)=0 v(xdac.xl3.xp)=0 v(xdac.xl3.ap)=0 v(xdac.xl3.bp)=0.3
+ v(xdac.GP3)=1 v(xdac.xl3.xn)=1 v(xdac.xl3.an)=0.7 v(xdac.xl3.bn)=1 v(xdac.GN3)=0
+ v(xdac.xl2.db)=0 v(xdac.xl2.phb)=0 v(xdac.xl2.xp)=0 v(xdac.xl2.ap)=0 v(xdac.xl2.bp)=0.3
+ v(xdac.GP2)=1 v(xdac.xl2.xn)=1 v(xdac.xl2.an)=0.7 v(xdac.xl2.bn)=1 v(xdac.GN2)=0
+ v(xdac.xl1.db)=0 v(xdac.xl1.phb)=0 v(xdac.xl1.xp)=0 v(xdac.xl1.ap)=0 v(xdac.xl1.bp)=0.3
+ v(xdac.GP1)=1 v(xdac.xl1.xn)=1 v(xdac.xl1.an)=0.7 v(xdac.xl1.bn)=1 v(xdac.GN1)=0
+ v(xdac.xl0.db)=0 v(xdac.xl0.phb)=0 v(xdac.xl0.xp)=0 v(xdac.xl0.ap)=0 v(xdac.xl0.bp)=0.3
+ v(xdac.GP0)=1 v(xdac.xl0.xn)=1 v(xdac.xl0.an)=0.7 v(xdac.xl0.bn)=1 v(xdac.GN0)=0

.control
set num_threads=1
op
let ifs_ua = -i(voutp) * 1e6
print ifs_ua
.endc

.end
