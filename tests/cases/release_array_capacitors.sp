* release_array_ideal.sp with wiring capacitors, two of them continued on the lines that follow a current source

* the data level that steers a bit into OUTP, 0 for low
.param steer_high=0

.subckt release_array DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS
rin IREF VSS 10k
C0 IREF VSS 120f
b3 s3 VSS v = (steer_high ? v(DB3, VSS) > v(VDD, VSS) / 2 : v(DB3, VSS) < v(VDD, VSS) / 2) && v(PH1, VSS) > v(VDD, VSS) / 2 && v(PH1B, VSS) < v(VDD, VSS) / 2 ? 1 : 0
b2 s2 VSS v = (steer_high ? v(DB2, VSS) > v(VDD, VSS) / 2 : v(DB2, VSS) < v(VDD, VSS) / 2) && v(PH2, VSS) > v(VDD, VSS) / 2 && v(PH2B, VSS) < v(VDD, VSS) / 2 ? 1 : 0
b1 s1 VSS v = (steer_high ? v(DB1, VSS) > v(VDD, VSS) / 2 : v(DB1, VSS) < v(VDD, VSS) / 2) && v(PH3, VSS) > v(VDD, VSS) / 2 && v(PH3B, VSS) < v(VDD, VSS) / 2 ? 1 : 0
b0 s0 VSS v = (steer_high ? v(DB0, VSS) > v(VDD, VSS) / 2 : v(DB0, VSS) < v(VDD, VSS) / 2) && v(PH3, VSS) > v(VDD, VSS) / 2 && v(PH3B, VSS) < v(VDD, VSS) / 2 ? 1 : 0
bp OUTP VSS i = (8 * v(s3, VSS) + 4 * v(s2, VSS) + 2 * v(s1, VSS) + v(s0, VSS)) * 20u
c1 OUTP
+ VSS 35f
bn OUTN VSS i = (8 * (1 - v(s3, VSS)) + 4 * (1 - v(s2, VSS)) + 2 * (1 - v(s1, VSS)) + 1 - v(s0, VSS)) * 20u
C2 OUTP OUTN
+ 8f
+ m=1
.ends release_array
