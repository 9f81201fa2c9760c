release path of the four bit groups, codes 0 15 0 2 0 1 0 in successive frames

.param ts=2.5n lead=60p tedge=30p
.param t1={0.25*ts-lead} t2={0.5*ts-lead} t3={0.75*ts-lead}
.param tdata=100p wp3={8*69f} wn3={8*59f} cout=100f

.subckt clock_driver IN OUT VDD VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xp1 mid IN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
xn2 OUT mid VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16
xp2 OUT mid VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32
.ends clock_driver

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xmir IREF VBN VCAS VDD VSS mirror

* sampling clock and phases, each through its own driver
vclk clk_in 0 pulse(0 {vdd} {-tedge/2} {tedge} {tedge} {0.5*ts-tedge} {ts})
vph1 ph1_in 0 pulse(0 {vdd} {t1-tedge/2} {tedge} {tedge} {500p-tedge} {ts})
vph2 ph2_in 0 pulse(0 {vdd} {t2-tedge/2} {tedge} {tedge} {500p-tedge} {ts})
vph3 ph3_in 0 pulse(0 {vdd} {t3-tedge/2} {tedge} {tedge} {500p-tedge} {ts})
xdclk clk_in CLK VDD VSS clock_driver
xdph1 ph1_in PH1 VDD VSS clock_driver
xdph2 ph2_in PH2 VDD VSS clock_driver
xdph3 ph3_in PH3 VDD VSS clock_driver
cclk CLK 0 50f

* bits, each through a driver, tdata after the sampling edge of the frames that set them
vd3 d3_in 0 pwl(0 0 {ts+tdata} 0 {ts+tdata+tedge} {vdd} {2*ts+tdata} {vdd} {2*ts+tdata+tedge} 0)
vd2 d2_in 0 pwl(0 0 {ts+tdata} 0 {ts+tdata+tedge} {vdd} {2*ts+tdata} {vdd} {2*ts+tdata+tedge} 0)
vd1 d1_in 0 pwl(0 0 {ts+tdata} 0 {ts+tdata+tedge} {vdd} {2*ts+tdata} {vdd} {2*ts+tdata+tedge} 0
+ {3*ts+tdata} 0 {3*ts+tdata+tedge} {vdd} {4*ts+tdata} {vdd} {4*ts+tdata+tedge} 0)
vd0 d0_in 0 pwl(0 0 {ts+tdata} 0 {ts+tdata+tedge} {vdd} {2*ts+tdata} {vdd} {2*ts+tdata+tedge} 0
+ {5*ts+tdata} 0 {5*ts+tdata+tedge} {vdd} {6*ts+tdata} {vdd} {6*ts+tdata+tedge} 0)
xdd3 d3_in D3 VDD VSS clock_driver
xdd2 d2_in D2 VDD VSS clock_driver
xdd1 d1_in D1 VDD VSS clock_driver
xdd0 d0_in D0 VDD VSS clock_driver

* one latch and driver for every bit
xl3 D3 PH1 GP3 GN3 VDD VSS retiming_latch_8
xl2 D2 PH2 GP2 GN2 VDD VSS retiming_latch_4
xl1 D1 PH3 GP1 GN1 VDD VSS retiming_latch_2
xl0 D0 PH3 GP0 GN0 VDD VSS retiming_latch_1

* gate wiring, scaled from the extracted array per switch pair, switch gates excluded
cgp3 GP3 0 {wp3}
cgn3 GN3 0 {wn3}
cgp2 GP2 0 {wp3/2}
cgn2 GN2 0 {wn3/2}
cgp1 GP1 0 {wp3/4}
cgn1 GN1 0 {wn3/4}
cgp0 GP0 0 {wp3/8}
cgn0 GN0 0 {wn3/8}

* units
xu3_1 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source
xu3_2 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source
xu3_3 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source
xu3_4 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source
xu3_5 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source
xu3_6 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source
xu3_7 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source
xu3_8 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source
xu2_1 OUTP OUTN GP2 GN2 VBN VCAS VSS unit_source
xu2_2 OUTP OUTN GP2 GN2 VBN VCAS VSS unit_source
xu2_3 OUTP OUTN GP2 GN2 VBN VCAS VSS unit_source
xu2_4 OUTP OUTN GP2 GN2 VBN VCAS VSS unit_source
xu1_1 OUTP OUTN GP1 GN1 VBN VCAS VSS unit_source
xu1_2 OUTP OUTN GP1 GN1 VBN VCAS VSS unit_source
xu0_1 OUTP OUTN GP0 GN0 VBN VCAS VSS unit_source

* outputs: load, wiring, and the integrator's virtual ground
cop OUTP 0 {200f+cout}
con OUTN 0 {200f+cout}
rtp OUTP TP 100
rtn OUTN TN 100
vtp TP 0 0.6
vtn TN 0 0.6

.nodeset v(VBN)=0.36 v(VCAS)=0.52

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 17.5n 0 1p
let idiff = i(vtn) - i(vtp)
wrdata release.dat CLK PH1 PH2 PH3 D3 D2 D1 D0 GP3 GN3 GP2 GN2 GP1 GN1 GP0 GN0 idiff xu3_1.cs
echo "done = 1"
.endc

.end
