release unit array DC linearity, codes 0 to 15 set on the data lines in one run

.csparam high={vdd}

* KLU, as in the linearity deck of today's array
.option klu

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xarr DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS release_array

* every phase held high and its complement low, so each unit's release stage is transparent
vph1 PH1 0 {vdd}
vph1b PH1B 0 0
vph2 PH2 0 {vdd}
vph2b PH2B 0 0
vph3 PH3 0 {vdd}
vph3b PH3B 0 0

* a unit steers into OUTP when its data line is low
vdb3 DB3 0 {vdd}
vdb2 DB2 0 {vdd}
vdb1 DB1 0 {vdd}
vdb0 DB0 0 {vdd}

voutp OUTP 0 0.6
voutn OUTN 0 0.6

.nodeset v(xarr.xmirror.pbias)=0.6 v(xarr.xmirror.r1)=0.21 v(xarr.VBN)=0.36 v(xarr.VCAS)=0.52 v(IREF)=0.37

.control
set num_threads=1
let code = 0
let bit = 0
let weight = 1
let on = 0
let db = 0
while code < 16
  let bit = 0
  let weight = 1
  while bit < 4
    let on = floor(code / weight) - 2 * floor(code / (2 * weight))
    let db = (1 - on) * high
    alter vdb$&bit dc = $&db
    let bit = bit + 1
    let weight = weight * 2
  end
  op
  let ip = -i(voutp) * 1e6
  let in = -i(voutn) * 1e6
  echo ip_$&code = $&ip
  echo in_$&code = $&in
  let code = code + 1
end
.endc

.end
