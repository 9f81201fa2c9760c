* cells of the release study; no finger is wider than finger, 4 um in the study, because the kit's
* models do not scale a single finger of tens of um (Release path)
.param finger=4u

.param wpd=4u wpc=4u wnc=2u wnd=1u
.param wkeep=0.15u lkeep=0.5u wkp=0.15u lkp=0.5u
.param sdrv=0.5 wdrp=4u wdrn=1u wln=2u wlp=4u

* clocked inverter with its clock devices at the output; s scales every width
.subckt release_stage IN PH PHB OUT VDD VSS s=1
xpd up IN VDD VDD sg13_lv_pmos w={wpd*s} l=0.13u ng={max(1,ceil((wpd*s)/finger))}
xpc OUT PHB up VDD sg13_lv_pmos w={wpc*s} l=0.13u ng={max(1,ceil((wpc*s)/finger))}
xnc OUT PH dn VSS sg13_lv_nmos w={wnc*s} l=0.13u ng={max(1,ceil((wnc*s)/finger))}
xnd dn IN VSS VSS sg13_lv_nmos w={wnd*s} l=0.13u ng={max(1,ceil((wnd*s)/finger))}
.ends release_stage

* weak cross-coupled keeper, holds a pair of gate lines while the phase is low
.subckt keeper GP GN VDD VSS
xkpp GP GN VDD VDD sg13_lv_pmos w={wkp} l={lkp}
xknp GP GN VSS VSS sg13_lv_nmos w={wkeep} l={lkeep}
xkpn GN GP VDD VDD sg13_lv_pmos w={wkp} l={lkp}
xknn GN GP VSS VSS sg13_lv_nmos w={wkeep} l={lkeep}
.ends keeper

* the two stages of one pair of gate lines, GP high for D = 1, with DB from the data line
.subckt release_pair DB PH PHB GP GN VDD VSS s=1
xnl D DB VSS VSS sg13_lv_nmos w={wln*s} l=0.13u ng={max(1,ceil((wln*s)/finger))}
xpl D DB VDD VDD sg13_lv_pmos w={wlp*s} l=0.13u ng={max(1,ceil((wlp*s)/finger))}
xsp DB PH PHB GP VDD VSS release_stage s={s}
xsn D PH PHB GN VDD VSS release_stage s={s}
xk GP GN VDD VSS keeper
.ends release_pair

* the same stages with a static driver on each gate line; the stages drive the drivers' inputs, so a
* held line has no clock device on it, and the rising line leads because its driver is the stronger
.subckt release_pair_driven DB PH PHB GP GN VDD VSS s=1
xnl D DB VSS VSS sg13_lv_nmos w={wln*s} l=0.13u ng={max(1,ceil((wln*s)/finger))}
xpl D DB VDD VDD sg13_lv_pmos w={wlp*s} l=0.13u ng={max(1,ceil((wlp*s)/finger))}
xsp D PH PHB XP VDD VSS release_stage s={s*sdrv}
xsn DB PH PHB XN VDD VSS release_stage s={s*sdrv}
xk XP XN VDD VSS keeper
xnp GP XP VSS VSS sg13_lv_nmos w={wdrn*s} l=0.13u ng={max(1,ceil((wdrn*s)/finger))}
xpp GP XP VDD VDD sg13_lv_pmos w={wdrp*s} l=0.13u ng={max(1,ceil((wdrp*s)/finger))}
xnn GN XN VSS VSS sg13_lv_nmos w={wdrn*s} l=0.13u ng={max(1,ceil((wdrn*s)/finger))}
xpn GN XN VDD VDD sg13_lv_pmos w={wdrp*s} l=0.13u ng={max(1,ceil((wdrp*s)/finger))}
.ends release_pair_driven

* bit input inverter, which drives the data line with DB; one gate keeps the set-up time short
.subckt bit_input D DB VDD VSS n=1
xn DB D VSS VSS sg13_lv_nmos w={1u*n} l=0.13u ng={max(1,ceil((1u*n)/finger))}
xp DB D VDD VDD sg13_lv_pmos w={2u*n} l=0.13u ng={max(1,ceil((2u*n)/finger))}
.ends bit_input
