bitwise_dac compliance, OUTP swept from 0.4 V to 0.8 V for each group alone and for bit 0 alone

.csparam high={vdd}
.option klu

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xdac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS bitwise_dac

vd3 D3 0 0
vd2 D2 0 0
vd1 D1 0 0
vd0 D0 0 0
vph1 PH1 0 {vdd}
vph2 PH2 0 {vdd}
vph3 PH3 0 {vdd}
vph1b PH1B 0 0
vph2b PH2B 0 0
vph3b PH3B 0 0

voutp OUTP 0 0.6
voutn OUTN 0 0.6

.nodeset v(xdac.xarray.xmirror.pbias)=0.6 v(xdac.xarray.xmirror.r1)=0.21 v(xdac.xarray.VBN)=0.36 v(xdac.xarray.VCAS)=0.52 v(IREF)=0.37

.control
set num_threads=1
* the groups of bits 3, 2 and 1 with 0, then bit 0 alone
let codes = vector(4)
let codes[0] = 8
let codes[1] = 4
let codes[2] = 3
let codes[3] = 1
let index = 0
let code = 0
let bit = 0
let weight = 1
let level = 0
while index < 4
  let code = codes[index]
  let bit = 0
  let weight = 1
  while bit < 4
    let level = (floor(code / weight) - 2 * floor(code / (2 * weight))) * high
    alter vd$&bit dc = $&level
    let bit = bit + 1
    let weight = weight * 2
  end
  dc voutp 0.4 0.8 0.01
  let iout = -i(voutp)
  meas dc i_mid find iout at=0.6
  let span_pct = (vecmax(iout) - vecmin(iout)) / i_mid * 100
  echo span_pct = $&span_pct
  let index = index + 1
end
.endc

.end
