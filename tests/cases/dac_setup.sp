* stand-in block with a known set-up time of the MSB: as dac_latched.sp, but bit 3 reaches its latch
* only as the lesser of D3 and D3 delayed 200 ps, squared up at half the supply, so a rise of D3 must
* lead PH1 by 200 ps to be released on PH1's edge while a fall is released on it however late it comes

.subckt bitwise_dac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS
rin IREF VSS 10k
e3 d3_line VSS D3 VSS 1
t3 d3_line VSS d3_late VSS z0=50 td=200p
rt3 d3_late VSS 50
b3 q3 VSS v = v(VDD) * (1 + tanh((min(v(D3), v(d3_late)) - v(VDD) / 2) * 200)) / 2
g3 VSS h3 cur = (v(q3) - v(h3)) * 0.05 * (1 + tanh((v(PH1) - 0.6) * 200))
g2 D2 h2 cur = (v(D2) - v(h2)) * 0.05 * (1 + tanh((v(PH2) - 0.6) * 200))
g1 D1 h1 cur = (v(D1) - v(h1)) * 0.05 * (1 + tanh((v(PH3) - 0.6) * 200))
g0 D0 h0 cur = (v(D0) - v(h0)) * 0.05 * (1 + tanh((v(PH3) - 0.6) * 200))
ch3 h3 VSS 10f
ch2 h2 VSS 10f
ch1 h1 VSS 10f
ch0 h0 VSS 10f
b3p OUTP VSS i = 160u * v(h3) / v(VDD)
b3n OUTN VSS i = 160u * (1 - v(h3) / v(VDD))
b2p OUTP VSS i = 80u * v(h2) / v(VDD)
b2n OUTN VSS i = 80u * (1 - v(h2) / v(VDD))
b1p OUTP VSS i = 40u * v(h1) / v(VDD)
b1n OUTN VSS i = 40u * (1 - v(h1) / v(VDD))
b0p OUTP VSS i = 20u * v(h0) / v(VDD)
b0n OUTN VSS i = 20u * (1 - v(h0) / v(VDD))
cpo OUTP VSS 1p
cno OUTN VSS 1p
bcs CS3 VSS v = 0.2 + 0.25 * v(h3)
.ends bitwise_dac
