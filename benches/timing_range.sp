bitwise_dac release timing at an end of the output range, codes 0 15 0 8 7 4 3 1 0 1 2 1 3 8 0 in successive frames

vdd VDD 0 {vdd}
vss VSS 0 0
vdr VDR 0 {vdd}
iref VDD IREF 20u
xdac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS bitwise_dac
xclocks CLK PH1 PH1B PH2 PH2B PH3 PH3B VDR VSS bench_clocks

* bits of codes 0 15 0 8 7 4 3 1 0 1 2 1 3 8 0, written by benches/stimulus.py 0 15 0 8 7 4 3 1 0 1 2 1 3 8 0
vd3 d3_in 0 pwl(0 0
+ {t0+1*ts+ts/4-lead-tsetup} 0 {t0+1*ts+ts/4-lead-tsetup+tedge} {vdd} {t0+2*ts+ts/4-lead-tsetup} {vdd} {t0+2*ts+ts/4-lead-tsetup+tedge} 0
+ {t0+3*ts+ts/4-lead-tsetup} 0 {t0+3*ts+ts/4-lead-tsetup+tedge} {vdd} {t0+4*ts+ts/4-lead-tsetup} {vdd} {t0+4*ts+ts/4-lead-tsetup+tedge} 0
+ {t0+13*ts+ts/4-lead-tsetup} 0 {t0+13*ts+ts/4-lead-tsetup+tedge} {vdd} {t0+14*ts+ts/4-lead-tsetup} {vdd} {t0+14*ts+ts/4-lead-tsetup+tedge} 0)
vd2 d2_in 0 pwl(0 0
+ {t0+1*ts+ts/2-lead-tsetup} 0 {t0+1*ts+ts/2-lead-tsetup+tedge} {vdd} {t0+2*ts+ts/2-lead-tsetup} {vdd} {t0+2*ts+ts/2-lead-tsetup+tedge} 0
+ {t0+4*ts+ts/2-lead-tsetup} 0 {t0+4*ts+ts/2-lead-tsetup+tedge} {vdd} {t0+6*ts+ts/2-lead-tsetup} {vdd} {t0+6*ts+ts/2-lead-tsetup+tedge} 0)
vd1 d1_in 0 pwl(0 0
+ {t0+1*ts+3*ts/4-lead-tsetup} 0 {t0+1*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+2*ts+3*ts/4-lead-tsetup} {vdd} {t0+2*ts+3*ts/4-lead-tsetup+tedge} 0
+ {t0+4*ts+3*ts/4-lead-tsetup} 0 {t0+4*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+5*ts+3*ts/4-lead-tsetup} {vdd} {t0+5*ts+3*ts/4-lead-tsetup+tedge} 0
+ {t0+6*ts+3*ts/4-lead-tsetup} 0 {t0+6*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+7*ts+3*ts/4-lead-tsetup} {vdd} {t0+7*ts+3*ts/4-lead-tsetup+tedge} 0
+ {t0+10*ts+3*ts/4-lead-tsetup} 0 {t0+10*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+11*ts+3*ts/4-lead-tsetup} {vdd} {t0+11*ts+3*ts/4-lead-tsetup+tedge} 0
+ {t0+12*ts+3*ts/4-lead-tsetup} 0 {t0+12*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+13*ts+3*ts/4-lead-tsetup} {vdd} {t0+13*ts+3*ts/4-lead-tsetup+tedge} 0)
vd0 d0_in 0 pwl(0 0
+ {t0+1*ts+3*ts/4-lead-tsetup} 0 {t0+1*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+2*ts+3*ts/4-lead-tsetup} {vdd} {t0+2*ts+3*ts/4-lead-tsetup+tedge} 0
+ {t0+4*ts+3*ts/4-lead-tsetup} 0 {t0+4*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+5*ts+3*ts/4-lead-tsetup} {vdd} {t0+5*ts+3*ts/4-lead-tsetup+tedge} 0
+ {t0+6*ts+3*ts/4-lead-tsetup} 0 {t0+6*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+8*ts+3*ts/4-lead-tsetup} {vdd} {t0+8*ts+3*ts/4-lead-tsetup+tedge} 0
+ {t0+9*ts+3*ts/4-lead-tsetup} 0 {t0+9*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+10*ts+3*ts/4-lead-tsetup} {vdd} {t0+10*ts+3*ts/4-lead-tsetup+tedge} 0
+ {t0+11*ts+3*ts/4-lead-tsetup} 0 {t0+11*ts+3*ts/4-lead-tsetup+tedge} {vdd} {t0+13*ts+3*ts/4-lead-tsetup} {vdd} {t0+13*ts+3*ts/4-lead-tsetup+tedge} 0)
xdd3 d3_in D3 VDR VSS clock_driver
xdd2 d2_in D2 VDR VSS clock_driver
xdd1 d1_in D1 VDR VSS clock_driver
xdd0 d0_in D0 VDR VSS clock_driver

* KLU takes a third less time than the default solver on the extracted block
.option klu

* outputs: load and the integrator's virtual ground at vout, which the rows set to each end of the range
cop OUTP 0 200f
con OUTN 0 200f
rtp OUTP TP 100
rtn OUTN TN 100
vtp TP 0 {vout}
vtn TN 0 {vout}

* code 0 with the release stages transparent
.nodeset v(xdac.xarray.xmirror.pbias)=0.6 v(xdac.xarray.xmirror.r1)=0.21 v(xdac.xarray.VBN)=0.36 v(xdac.xarray.VCAS)=0.52 v(IREF)=0.37

* the lead as a column, from which benches/transient.py reckons the errors at the pins
.csparam lead_s={lead}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 37.55n
let idiff = i(vtn) - i(vtp)
let lead = lead_s + 0 * time
wrdata transient.dat CLK PH1 PH1B PH2 PH2B PH3 PH3B D3 D2 D1 D0 OUTP OUTN idiff lead
.endc

.end
