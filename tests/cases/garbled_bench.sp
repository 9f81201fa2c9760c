garbled bench: an unknown card and no figure

vdd VDD 0 {vdd}
xbad VDD nosuchcell
.control
op
.endc
.end
