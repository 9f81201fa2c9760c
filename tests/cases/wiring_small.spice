* wiring_small, extracted by Magic
.subckt other A B VSS
C0 A B 1p
C1 A VSS 3f
.ends other

.subckt wiring_small A B VSS
X0 B__b A__a VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 A A__a 3.2
C0 A VSS 2f
C1 A__a VSS 1.5f
C2 A__a B__b 0.25p
C3 B VSS
+ 4e-15
C4 A__a A__b 7f
C5 B__c VSS 0.5f
.ends wiring_small
