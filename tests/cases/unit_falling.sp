* stand-in unit whose current falls with OUTP: 20 uA less 1 uA/V, and a resistive mirror

.subckt unit_source OUTP OUTN GP GN VBN VCAS VSS
isrc OUTP VSS 20u
gneg OUTP VSS VSS OUTP 1u
.ends unit_source

.subckt mirror IREF VBN VCAS VDD VSS
rin IREF VSS 10k
rbn VBN VSS 1meg
rcas VCAS VSS 1meg
.ends mirror
