* stand-in release_array: every tree reaches one gate through 1 ohm and one through a resistor with 100 fF to ground
* the far gate is listed second on PH1, PH1B and DB3 and first on the others
* PH1B's far gate also leaks 6 kohm to VSS, so it idles at 0.9 V and its delay depends on the sense of the edge
.subckt release_array DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS
riref IREF VSS 10k

* PH1
Rph1_near PH1 PH1__label_near 1
Rph1_far PH1 PH1__label_far 2k
Cph1_far PH1__label_far VSS 100f
X0 VSS PH1__label_near VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 VSS PH1__label_far VSS VSS sg13_lv_nmos w=1u l=0.13u

* PH1B
Rph1b_near PH1B PH1B__label_near 1
Rph1b_far PH1B PH1B__label_far 2k
Cph1b_far PH1B__label_far VSS 100f
Rph1b_leak PH1B__label_far VSS 6k
X2 VDD PH1B__label_near VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 VDD PH1B__label_far VDD VDD sg13_lv_pmos w=1u l=0.13u

* PH2
Rph2_near PH2 PH2__label_near 1
Rph2_far PH2 PH2__label_far 2k
Cph2_far PH2__label_far VSS 100f
X4 VSS PH2__label_far VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 VSS PH2__label_near VSS VSS sg13_lv_nmos w=1u l=0.13u

* PH2B
Rph2b_near PH2B PH2B__label_near 1
Rph2b_far PH2B PH2B__label_far 1k
Cph2b_far PH2B__label_far VSS 100f
X6 VDD PH2B__label_far VDD VDD sg13_lv_pmos w=1u l=0.13u
X7 VDD PH2B__label_near VDD VDD sg13_lv_pmos w=1u l=0.13u

* PH3
Rph3_near PH3 PH3__label_near 1
Rph3_far PH3 PH3__label_far 3k
Cph3_far PH3__label_far VSS 100f
X8 VSS PH3__label_far VSS VSS sg13_lv_nmos w=1u l=0.13u
X9 VSS PH3__label_near VSS VSS sg13_lv_nmos w=1u l=0.13u

* PH3B
Rph3b_near PH3B PH3B__label_near 1
Rph3b_far PH3B PH3B__label_far 1k
Cph3b_far PH3B__label_far VSS 100f
X10 VDD PH3B__label_far VDD VDD sg13_lv_pmos w=1u l=0.13u
X11 VDD PH3B__label_near VDD VDD sg13_lv_pmos w=1u l=0.13u

* DB3
Rdb3_near DB3 DB3__label_near 1
Rdb3_far DB3 DB3__label_far 1k
Cdb3_far DB3__label_far VSS 100f
X12 VSS DB3__label_near VSS VSS sg13_lv_nmos w=1u l=0.13u
X13 VSS DB3__label_far VSS VSS sg13_lv_nmos w=1u l=0.13u

* DB2
Rdb2_near DB2 DB2__label_near 1
Rdb2_far DB2 DB2__label_far 1k
Cdb2_far DB2__label_far VSS 100f
X14 VSS DB2__label_far VSS VSS sg13_lv_nmos w=1u l=0.13u
X15 VSS DB2__label_near VSS VSS sg13_lv_nmos w=1u l=0.13u

* DB1
Rdb1_near DB1 DB1__label_near 1
Rdb1_far DB1 DB1__label_far 500
Cdb1_far DB1__label_far VSS 100f
X16 VSS DB1__label_far VSS VSS sg13_lv_nmos w=1u l=0.13u
X17 VSS DB1__label_near VSS VSS sg13_lv_nmos w=1u l=0.13u

* DB0
Rdb0_near DB0 DB0__label_near 1
Rdb0_far DB0 DB0__label_far 1.5k
Cdb0_far DB0__label_far VSS 100f
X18 VSS DB0__label_far VSS VSS sg13_lv_nmos w=1u l=0.13u
X19 VSS DB0__label_near VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends release_array
