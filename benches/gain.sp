* gain: differential gain error at 1 kHz, -3 dB bandwidth and supply current of bridge_pga
* The inputs sit at vdd/2, driven +0.5 and -0.5 in .ac; G2..G0 take gain_code's bits
* at 0 V or vdd; 2 pF from each output to ground. err_db is the gain at 1 kHz less its
* step's nominal 0, 6, 12, 18 or 24 dB (24 dB at codes 5 to 7), bw_hz where the gain
* falls 3 dB below its 1 kHz value, idd_ua the current drawn from vdd.

.param gain_code = 4
.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}
.param nominal_db = {6*min(gain_code, 4)}

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 {vdd}
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
vg2 g2 0 {b2*vdd}
vg1 g1 0 {b1*vdd}
vg0 g0 0 {b0*vdd}
cloadp outp 0 2p
cloadn outn 0 2p
.options method=gear
* the step's nominal gain as a voltage, for the control block
vnom nom 0 {nominal_db}

.control
set num_threads=1

* OPERATING POINT
* The kit's res_xhigh_po body turns negative some tens of volts across a unit, and
* Newton, gmin stepping and source stepping from all nodes at 0 V each settled on
* states fed by such bodies (outputs a volt outside the rails) or overflowed the
* body's expression, in some runs of the grid and the mismatch samples. A transient
* with the supply ramped over 10 us, as the block powers up, did so in about one run
* in a hundred, at other runs for other time steps, so a point outside the rails is
* tried again with 150 ns and then 70 ns steps, and the .ac takes the step that held.
* Gear integration keeps trapezoidal ringing out of the supply current it reports.
optran 0 0 0 100n 30u 10u
op
let inside = (v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (i(vsup) lt 0)
set inside = "$&inside"
if $inside = 0
  optran 0 0 0 150n 30u 10u
  op
  let inside = (v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (i(vsup) lt 0)
  set inside = "$&inside"
end
if $inside = 0
  optran 0 0 0 70n 30u 10u
  op
  let inside = (v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (i(vsup) lt 0)
  set inside = "$&inside"
end
let idd = -i(vsup)*1e6
let nomdb = v(nom)
set idd_ua = "$&idd"
set nominal = "$&nomdb"

* GAIN AND BANDWIDTH
ac dec 10 100 1e8
let gd = db(v(outp) - v(outn))
meas ac g1k find gd at=1e3
let err = g1k - $nominal
let edge = g1k - 3
meas ac bw when gd=$&edge fall=1
* a point outside the rails after three tries prints no figure, so the run gives no value
if $inside
  echo "err_db = $&err"
  echo "bw_hz = $&bw"
  echo "idd_ua = $idd_ua"
else
  echo "operating point outside the rails: idd_ua $idd_ua"
end
.endc
.end
