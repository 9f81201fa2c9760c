* unit cell and reference mirror of bitwise_dac, schematic sizes

.subckt unit_source OUTP OUTN GP GN VBN VCAS VSS
xms n1 VBN VSS VSS sg13_lv_nmos w=18u l=4.5u ng=2
xmc cs VCAS n1 VSS sg13_lv_nmos w=20u l=1u ng=2
xmp OUTP GP cs VSS sg13_lv_nmos w=5u l=0.13u ng=1
xmn OUTN GN cs VSS sg13_lv_nmos w=5u l=0.13u ng=1
.ends unit_source

.subckt mirror IREF VBN VCAS VDD VSS
* reference stack
* each position is three unit devices in parallel, three positions in series, so the
* branch has the unit's W/L at nine unit areas. The gate tap VBN is below the switch
* because IREF and VBN are separate ports and a short between them would be ideal.
xrw1 IREF VDD w1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=3
xrw2 w1 VDD w2 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=3
xrw3 w2 VDD VBN VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=3
xrc1 VBN VCAS c1 VSS sg13_lv_nmos w=20u l=1u ng=2 m=3
xrc2 c1 VCAS c2 VSS sg13_lv_nmos w=20u l=1u ng=2 m=3
xrc3 c2 VCAS r1 VSS sg13_lv_nmos w=20u l=1u ng=2 m=3
xrs1 r1 VBN s1 VSS sg13_lv_nmos w=18u l=4.5u ng=2 m=3
xrs2 s1 VBN s2 VSS sg13_lv_nmos w=18u l=4.5u ng=2 m=3
xrs3 s2 VBN VSS VSS sg13_lv_nmos w=18u l=4.5u ng=2 m=3

* cascode bias
xmb1 pb VBN VSS VSS sg13_lv_nmos w=2.25u l=4.5u ng=1
xmp1 pb pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmp2 VCAS pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmb2 VCAS VCAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1
.ends mirror
