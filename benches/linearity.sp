bitwise_dac DC linearity, codes 0 to 15 on D3 to D0 with the phase pulses held high, in one run

.csparam high={vdd}
* KLU, as in the array's linearity bench, for the time of 40 samples at three corners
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
* alter keeps the circuit and its mismatch; alterparam with reset reads it again for every code
let code = 0
let bit = 0
let weight = 1
let level = 0
while code < 16
  let bit = 0
  let weight = 1
  while bit < 4
    let level = (floor(code / weight) - 2 * floor(code / (2 * weight))) * high
    alter vd$&bit dc = $&level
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
