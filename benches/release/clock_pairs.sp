* bench clock generator of the release study: the sampling clock and every phase and its
* complement pass through one driver each, on a supply of their own; the phases start high, so the
* operating point sees the stages transparent
* each phase driver reaches its pin through a 0 V source, so the deck can read the pin's charge, and
* the sampling clock's driver carries cclock, the load of a phase pin (doc/release_path.rst);
* the bits are set tsetup ahead of their phase, longer than the set-up time that the study measures
* phb_shift moves every complement later than its phase (the review of attempt 2 took -10 ps and +10 ps)
.param ts=2.5n lead=150p t0=50p tedge=30p pulse=500p tsetup=250p cclock=100f phb_shift=0p

.subckt clock_driver IN OUT VDR VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xp1 mid IN VDR VDR sg13_lv_pmos w=16u l=0.13u ng=8
xn2 OUT mid VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16
xp2 OUT mid VDR VDR sg13_lv_pmos w=64u l=0.13u ng=32
.ends clock_driver

.subckt phase_pair IN INB PH PHB VDR VSS
xd IN out VDR VSS clock_driver
xdb INB outb VDR VSS clock_driver
vpin out PH 0
vpinb outb PHB 0
.ends phase_pair

.subckt bench_clock_pairs CLK PH1 PH1B PH2 PH2B PH3 PH3B VDR VSS
vclk clk_in VSS pulse(0 {vdd} {t0} {tedge} {tedge} {ts/2-tedge} {ts})
xdclk clk_in CLK VDR VSS clock_driver
cclk CLK VSS {cclock}
vph1 ph1_in VSS pulse({vdd} 0 {t0+ts/4-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph1b ph1b_in VSS pulse(0 {vdd} {t0+ts/4-lead+pulse+phb_shift} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph2 ph2_in VSS pulse({vdd} 0 {t0+ts/2-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph2b ph2b_in VSS pulse(0 {vdd} {t0+ts/2-lead+pulse+phb_shift} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph3 ph3_in VSS pulse({vdd} 0 {t0+3*ts/4-lead+pulse} {tedge} {tedge} {ts-pulse-tedge} {ts})
vph3b ph3b_in VSS pulse(0 {vdd} {t0+3*ts/4-lead+pulse+phb_shift} {tedge} {tedge} {ts-pulse-tedge} {ts})
xp1 ph1_in ph1b_in PH1 PH1B VDR VSS phase_pair
xp2 ph2_in ph2b_in PH2 PH2B VDR VSS phase_pair
xp3 ph3_in ph3b_in PH3 PH3B VDR VSS phase_pair
.ends bench_clock_pairs
