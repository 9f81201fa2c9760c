* stand-in release_array: OUTP sinks 200 uA and OUTN 100 uA from ideal sources, as code 10 steers them
* PH1 reaches OUTP through 10 kohm with 9 fF to VSS and then 1 fF, so its edge arrives there as an exponential of 100 ps
* the other phases and the data lines drive nothing
.subckt release_array DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS
riref IREF VSS 10k
ioutp OUTP VSS 200u
ioutn OUTN VSS 100u
rph1 PH1 ph1_slow 10k
cph1 ph1_slow VSS 9f
ckick ph1_slow OUTP 1f
.ends release_array
