* bench clock generator: the sampling clock, every phase and every complement pass through one
* driver each, on a supply of their own; the phases start high, so the operating point sees the
* release stages transparent
* each phase driver reaches its pin through a 0 V source, so the power bench can read the pin's charge
* lead is the clock generator's advance of the phases on the sampling edge, chosen as the midpoint of
* the least and greatest extracted delay from the phase pins to the output over tt, ss and ff on a
* timing deck without steps of bits 1 and 0 in opposite directions (benches/lead.py, datasheet); cclock is the load of the heaviest phase pin of the extracted block,
* and tsetup the block's extracted set-up time at ss with a 50 ps margin (datasheet)
.param ts=2.5n lead=285.6p t0=50p tedge=30p pulse=500p tsetup=320p cclock=268f
* each phase driver carries a dummy load ahead of its pin's 0 V source that brings it to cclock, from
* the pins' loads of the power bench at tt (datasheet), so every driver carries one load
.param dummy1=52f dummy1b=0f dummy2=109f dummy2b=115f dummy3=130f dummy3b=121f

.subckt clock_driver IN OUT VDR VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xp1 mid IN VDR VDR sg13_lv_pmos w=16u l=0.13u ng=8
xn2 OUT mid VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16
xp2 OUT mid VDR VDR sg13_lv_pmos w=64u l=0.13u ng=32
.ends clock_driver

.subckt phase_pair IN INB PH PHB VDR VSS dummy=0 dummyb=0
xd IN out VDR VSS clock_driver
xdb INB outb VDR VSS clock_driver
cdummy out VSS {dummy}
cdummyb outb VSS {dummyb}
vpin out PH 0
vpinb outb PHB 0
.ends phase_pair

.subckt bench_clocks CLK PH1 PH1B PH2 PH2B PH3 PH3B VDR VSS
vclk clk_in VSS pulse(0 {vdd} {t0} {tedge} {tedge} {ts/2-tedge} {ts})
xdclk clk_in CLK VDR VSS clock_driver
cclk CLK VSS {cclock}
vph1 ph1_in VSS pulse({vdd} 0 {t0+ts/4-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph1b ph1b_in VSS pulse(0 {vdd} {t0+ts/4-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph2 ph2_in VSS pulse({vdd} 0 {t0+ts/2-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph2b ph2b_in VSS pulse(0 {vdd} {t0+ts/2-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph3 ph3_in VSS pulse({vdd} 0 {t0+3*ts/4-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph3b ph3b_in VSS pulse(0 {vdd} {t0+3*ts/4-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
xp1 ph1_in ph1b_in PH1 PH1B VDR VSS phase_pair dummy={dummy1} dummyb={dummy1b}
xp2 ph2_in ph2b_in PH2 PH2B VDR VSS phase_pair dummy={dummy2} dummyb={dummy2b}
xp3 ph3_in ph3b_in PH3 PH3B VDR VSS phase_pair dummy={dummy3} dummyb={dummy3b}
.ends bench_clocks
