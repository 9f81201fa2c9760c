* stand-in block for the transient benches: each bit is held on a node that follows D through
* 10 Ohm while its phase is above 0.6 V, and steers its weight times 20 uA ideally; the common
* source of one MSB pair (CS3) follows the MSB's held bit from 0.2 V. Each output has 1 pF of its own, so
* that with the bench's 200 fF and 100 Ohm it settles with tau = 120 ps, slow enough for the
* bench's time step. The complements PH1B to PH3B are ports only and draw nothing.

.subckt bitwise_dac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS
rin IREF VSS 10k
g3 D3 h3 cur = (v(D3) - v(h3)) * 0.05 * (1 + tanh((v(PH1) - 0.6) * 200))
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
