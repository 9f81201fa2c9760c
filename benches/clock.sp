* bench clock generator: the sampling clock and the phases each pass through one driver, on a supply
* of their own; the phases start high, so the operating point sees the latches transparent
* each phase driver reaches its pin through a 0 V source, so the power bench can read the pin's charge
* lead is the clock generator's advance of the phases on the sampling edge, the mean of the extracted
* ss and ff delays from phase pin to output (datasheet)
.param ts=2.5n lead=557p t0=50p tedge=30p pulse=500p tsetup=200p cclock=300f

.subckt clock_driver IN OUT VDR VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xp1 mid IN VDR VDR sg13_lv_pmos w=16u l=0.13u ng=8
xn2 OUT mid VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16
xp2 OUT mid VDR VDR sg13_lv_pmos w=64u l=0.13u ng=32
.ends clock_driver

.subckt bench_clocks CLK PH1 PH2 PH3 VDR VSS
vclk clk_in VSS pulse(0 {vdd} {t0} {tedge} {tedge} {ts/2-tedge} {ts})
vph1 ph1_in VSS pulse({vdd} 0 {t0+ts/4-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph2 ph2_in VSS pulse({vdd} 0 {t0+ts/2-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph3 ph3_in VSS pulse({vdd} 0 {t0+3*ts/4-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
xdclk clk_in CLK VDR VSS clock_driver
xdph1 ph1_in ph1_out VDR VSS clock_driver
xdph2 ph2_in ph2_out VDR VSS clock_driver
xdph3 ph3_in ph3_out VDR VSS clock_driver
vpin1 ph1_out PH1 0
vpin2 ph2_out PH2 0
vpin3 ph3_out PH3 0
cclk CLK VSS {cclock}
.ends bench_clocks
