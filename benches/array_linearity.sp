unit array DC linearity, codes 0 to 15 set on the switch gates in one run

.csparam high={vdd}

* KLU takes 8 s a sample where the default solver takes 44 s on the extracted array; on
* sample 1 at tt the 32 currents of both agree to 5 digits
.option klu

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 20u
xarr OUTP OUTN GP3 GN3 GP2 GN2 GP1 GN1 GP0 GN0 IREF VDD VSS centroid_array

vgp3 GP3 0 0
vgn3 GN3 0 {vdd}
vgp2 GP2 0 0
vgn2 GN2 0 {vdd}
vgp1 GP1 0 0
vgn1 GN1 0 {vdd}
vgp0 GP0 0 0
vgn0 GN0 0 {vdd}

voutp OUTP 0 0.6
voutn OUTN 0 0.6

* the mirror's inner nodes need a first guess, or every operating point
* takes gmin stepping (4 s each on the extracted array instead of 0.5 s)
.nodeset v(xarr.xmirror.pbias)=0.6 v(xarr.xmirror.r1)=0.21 v(xarr.VBN)=0.36 v(xarr.VCAS)=0.52 v(IREF)=0.37

.control
set num_threads=1
* alter keeps the circuit and its mismatch; alterparam with reset reads it again for every code
let code = 0
let bit = 0
let weight = 1
let on = 0
let gp = 0
let gn = 0
while code < 16
  let bit = 0
  let weight = 1
  while bit < 4
    let on = floor(code / weight) - 2 * floor(code / (2 * weight))
    let gp = on * high
    let gn = (1 - on) * high
    alter vgp$&bit dc = $&gp
    alter vgn$&bit dc = $&gn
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
