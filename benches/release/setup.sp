set-up and hold of the MSB latch, bit 3 toggling in every frame at a varied offset from PH1

.param ts=2.5n lead=60p tedge=30p
.param t1={0.25*ts-lead} wp3={8*69f} wn3={8*59f} cout=100f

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

vph1 ph1_in 0 pulse(0 {vdd} {t1-tedge/2} {tedge} {tedge} {500p-tedge} {ts})
xdph1 ph1_in PH1 VDD VSS clock_driver

* the runner writes the bit's breakpoints here
vd3 d3_in 0 pwl(0 0)
xdd3 d3_in D3 VDD VSS clock_driver

xl3 D3 PH1 GP3 GN3 VDD VSS retiming_latch_8
cgp3 GP3 0 {wp3}
cgn3 GN3 0 {wn3}
xu3 OUTP OUTN GP3 GN3 VBN VCAS VSS unit_source m=8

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
tran 1p 37.5n 0 1p
let idiff = i(vtn) - i(vtp)
wrdata setup.dat PH1 D3 GP3 GN3 idiff
echo "done = 1"
.endc

.end
