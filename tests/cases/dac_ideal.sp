* stand-in block: each bit sinks its weight times 20 uA from OUTP when D is high, else from OUTN;
* the current into OUTP rises by 1 uA/V per unit of the group that is on. The phase pins and their
* complements are ports only, since the DC benches hold them still

.subckt bitwise_dac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS
rin IREF VSS 10k
b3p OUTP VSS i = 160u * v(D3) / v(VDD) * (1 + (v(OUTP) - 0.6) / 20)
b3n OUTN VSS i = 160u * (1 - v(D3) / v(VDD))
b2p OUTP VSS i = 80u * v(D2) / v(VDD) * (1 + (v(OUTP) - 0.6) / 20)
b2n OUTN VSS i = 80u * (1 - v(D2) / v(VDD))
b1p OUTP VSS i = 40u * v(D1) / v(VDD) * (1 + (v(OUTP) - 0.6) / 20)
b1n OUTN VSS i = 40u * (1 - v(D1) / v(VDD))
b0p OUTP VSS i = 20u * v(D0) / v(VDD) * (1 + (v(OUTP) - 0.6) / 40)
b0n OUTN VSS i = 20u * (1 - v(D0) / v(VDD))
.ends bitwise_dac
