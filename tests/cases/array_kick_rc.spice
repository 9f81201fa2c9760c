* stand-in release_array: each bit sinks its current from OUTP while its data line is low and from OUTN while it is high
* PH1 couples into OUTP through 2 fF, and 1 pF to VSS slows its driver's edge well past the 20 ps of the output load
* the other phases drive nothing
.subckt release_array DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS
riref IREF VSS 10k
b3p OUTP VSS i = 160u * (1 - v(DB3) / v(VDD))
b3n OUTN VSS i = 160u * v(DB3) / v(VDD)
b2p OUTP VSS i = 80u * (1 - v(DB2) / v(VDD))
b2n OUTN VSS i = 80u * v(DB2) / v(VDD)
b1p OUTP VSS i = 40u * (1 - v(DB1) / v(VDD))
b1n OUTN VSS i = 40u * v(DB1) / v(VDD)
b0p OUTP VSS i = 20u * (1 - v(DB0) / v(VDD))
b0n OUTN VSS i = 20u * v(DB0) / v(VDD)
cph1 PH1 VSS 1p
ckick PH1 OUTP 2f
.ends release_array
