one-gate release candidate, codes of the bits file in successive frames

.include clock_pairs.sp
.include stages.sp
.include candidate.sp

vdd VDD 0 {vdd}
vss VSS 0 0
vdr VDR 0 {vdd}
iref VDD IREF 20u
xmir IREF VBN VCAS VDD VSS mirror
xclocks CLK PH1 PH1B PH2 PH2B PH3 PH3B VDR VSS bench_clock_pairs
xdac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN VBN VCAS VDD VSS release_dac

.include bits.sp
xdd3 d3_in D3 VDR VSS clock_driver
xdd2 d2_in D2 VDR VSS clock_driver
xdd1 d1_in D1 VDR VSS clock_driver
xdd0 d0_in D0 VDR VSS clock_driver

* outputs: load, wiring and the integrator's virtual ground
cop OUTP 0 300f
con OUTN 0 300f
rtp OUTP TP 100
rtn OUTN TN 100
vtp TP 0 0.6
vtn TN 0 0.6

.nodeset v(VBN)=0.36 v(VCAS)=0.52

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the runner writes the stop time, 50 ps past the last frame
tran 2p STOP 0 2p
let idiff = i(vtn) - i(vtp)
let vdd = v(VDD)
let ivdd = i(vdd)
let ivtp = i(vtp)
let ivtn = i(vtn)
let cs = v(xdac.xu3_0.cs)
let iph1 = i(v.xclocks.xp1.vpin)
let iph1b = i(v.xclocks.xp1.vpinb)
let iph2 = i(v.xclocks.xp2.vpin)
let iph2b = i(v.xclocks.xp2.vpinb)
let iph3 = i(v.xclocks.xp3.vpin)
let iph3b = i(v.xclocks.xp3.vpinb)
let gp3 = v(xdac.gp3_0)
let gn3 = v(xdac.gn3_0)
let gp2 = v(xdac.gp2_0)
let gn2 = v(xdac.gn2_0)
let gp1 = v(xdac.gp1_0)
let gn1 = v(xdac.gn1_0)
let gp0 = v(xdac.gp0_0)
let gn0 = v(xdac.gn0_0)
wrdata transient.dat CLK PH1 PH2 PH3 PH1B PH2B PH3B D3 D2 D1 D0 idiff vdd ivdd ivtp ivtn cs iph1 iph1b iph2 iph2b iph3 iph3b gp3 gn3 gp2 gn2 gp1 gn1 gp0 gn0
.endc

.end
