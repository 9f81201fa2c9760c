* stand-in array: each bit sinks its weight times 20 uA from OUTP when GP is high, else from OUTN

.subckt centroid_array OUTP OUTN GP3 GN3 GP2 GN2 GP1 GN1 GP0 GN0 IREF VDD VSS
rin IREF VSS 10k
g3p OUTP VSS GP3 VSS 133.333u
g3n OUTN VSS GN3 VSS 133.333u
g2p OUTP VSS GP2 VSS 66.6667u
g2n OUTN VSS GN2 VSS 66.6667u
g1p OUTP VSS GP1 VSS 33.3333u
g1n OUTN VSS GN1 VSS 33.3333u
g0p OUTP VSS GP0 VSS 16.6667u
g0n OUTN VSS GN0 VSS 16.6667u
.ends centroid_array
