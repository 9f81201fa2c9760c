* stand-in release_unit whose current rises with its output: 20 uA plus 1 uA/V, and a resistive mirror

* the data level that steers the unit into OUTP, 0 for low
.param steer_high=0

.subckt release_unit DB PH PHB OUTP OUTN VBN VCAS VDD VSS
bsel sel VSS v = (steer_high ? v(DB, VSS) > v(VDD, VSS) / 2 : v(DB, VSS) < v(VDD, VSS) / 2) && v(PH, VSS) > v(VDD, VSS) / 2 && v(PHB, VSS) < v(VDD, VSS) / 2 ? 1 : 0
bp OUTP VSS i = v(sel, VSS) * (20u + v(OUTP, VSS) / 1meg)
bn OUTN VSS i = (1 - v(sel, VSS)) * (20u + v(OUTN, VSS) / 1meg)
.ends release_unit

.subckt mirror IREF VBN VCAS VDD VSS
rin IREF VSS 10k
rbn VBN VSS 1meg
rcas VCAS VSS 1meg
.ends mirror
