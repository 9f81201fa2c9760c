bitwise_dac set-up time of the MSB: bit 3 toggles in every frame at a shorter offset ahead of PH1

vdd VDD 0 {vdd}
vss VSS 0 0
vdr VDR 0 {vdd}
iref VDD IREF 20u
xdac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS bitwise_dac
xclocks CLK PH1 PH1B PH2 PH2B PH3 PH3B VDR VSS bench_clocks

* bit 3 of the set-up sweep, written by benches/stimulus.py --setup
vd3 d3_in 0 pwl(0 0
+ {t0+1*ts+ts/4-lead-400p} 0 {t0+1*ts+ts/4-lead-400p+tedge} {vdd} {t0+2*ts+ts/4-lead-380p} {vdd} {t0+2*ts+ts/4-lead-380p+tedge} 0
+ {t0+3*ts+ts/4-lead-320p} 0 {t0+3*ts+ts/4-lead-320p+tedge} {vdd} {t0+4*ts+ts/4-lead-300p} {vdd} {t0+4*ts+ts/4-lead-300p+tedge} 0
+ {t0+5*ts+ts/4-lead-280p} 0 {t0+5*ts+ts/4-lead-280p+tedge} {vdd} {t0+6*ts+ts/4-lead-260p} {vdd} {t0+6*ts+ts/4-lead-260p+tedge} 0
+ {t0+7*ts+ts/4-lead-240p} 0 {t0+7*ts+ts/4-lead-240p+tedge} {vdd} {t0+8*ts+ts/4-lead-220p} {vdd} {t0+8*ts+ts/4-lead-220p+tedge} 0
+ {t0+9*ts+ts/4-lead-200p} 0 {t0+9*ts+ts/4-lead-200p+tedge} {vdd} {t0+10*ts+ts/4-lead-180p} {vdd} {t0+10*ts+ts/4-lead-180p+tedge} 0
+ {t0+11*ts+ts/4-lead-160p} 0 {t0+11*ts+ts/4-lead-160p+tedge} {vdd} {t0+12*ts+ts/4-lead-140p} {vdd} {t0+12*ts+ts/4-lead-140p+tedge} 0
+ {t0+13*ts+ts/4-lead-120p} 0 {t0+13*ts+ts/4-lead-120p+tedge} {vdd} {t0+14*ts+ts/4-lead-100p} {vdd} {t0+14*ts+ts/4-lead-100p+tedge} 0)
vd2 d2_in 0 0
vd1 d1_in 0 0
vd0 d0_in 0 0
xdd3 d3_in D3 VDR VSS clock_driver
xdd2 d2_in D2 VDR VSS clock_driver
xdd1 d1_in D1 VDR VSS clock_driver
xdd0 d0_in D0 VDR VSS clock_driver

.option klu

* outputs: load and the integrator's virtual ground
cop OUTP 0 200f
con OUTN 0 200f
rtp OUTP TP 100
rtn OUTN TN 100
vtp TP 0 0.6
vtn TN 0 0.6

* code 0 with the release stages transparent
.nodeset v(xdac.xarray.xmirror.pbias)=0.6 v(xdac.xarray.xmirror.r1)=0.21 v(xdac.xarray.VBN)=0.36 v(xdac.xarray.VCAS)=0.52 v(IREF)=0.37

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a delay that moves by 5 ps marks the set-up time, so the step is finer than the other decks' 20 ps
tran 10p 37.55n 0 10p
let idiff = i(vtn) - i(vtp)
wrdata transient.dat CLK PH1 PH2 PH3 D3 D2 D1 D0 idiff
.endc

.end
