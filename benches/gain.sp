* gain: differential gain error at 1 kHz, -3 dB bandwidth and supply current of bridge_pga
* The inputs sit at vdd/2, driven +0.5 and -0.5 in .ac; G2..G0 take gain_code's bits
* at 0 V or vdd; 2 pF from each output to ground. err_db is the gain at 1 kHz less its
* step's nominal 0, 6, 12, 18 or 24 dB (24 dB at codes 5 to 7), bw_hz where the gain
* falls 3 dB below its 1 kHz value, idd_ua the current drawn from vdd.

.param gain_code = 4
.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 dc {vdd} ac 0
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
vg2 g2 0 {b2*vdd}
vg1 g1 0 {b1*vdd}
vg0 g0 0 {b0*vdd}
cloadp outp 0 2p
cloadn outn 0 2p
* classic source stepping from zero, Newton and gmin stepping left out
.options noopiter gminsteps=0 srcsteps=20

.control
set num_threads=1

* OPERATING POINT
* The kit's res_xhigh_po body turns negative some tens of volts across a unit, and
* every way of solving the operating point settled in some runs on a state fed by
* such bodies (outputs outside the rails, supply current negative), or drove a
* body's voltage far enough to overflow its expression, an error that voids the
* run. Where a static method fails, ngspice goes on to a transient of its own and
* reports that run's end as the point, though the block can still be settling
* there. So each point is checked: both outputs and both X nodes inside the rails,
* 20 to 500 uA from VDD, the reference's gate nb above 0.2 V, M2's gate above 0.2 V
* in each half (M1 and M2 are off in a second state of the halves), and under 1 nA
* into each input, which only gates load. Classic source stepping of 20 steps
* overflowed in none of 900 runs of three sizings, so it comes first, then 1 and
* 50 steps, gmin stepping (0), and transients with the supply ramped over 10 us.
* Every later analysis solves its point again after a reset, and the same method
* did not always land on the same state there, so a method is taken only when a
* second solve after a reset gives the same supply current within 0.1 %.
set live = 0
set again = 1
foreach steps 20 1 50 0
  if $live = 0
    set op_option = "gminsteps=0 srcsteps=$steps"
    if $steps = 0
      set op_option = "gminsteps=1 srcsteps=0"
    end
    set op_method = "stepping $op_option"
    reset
    option $op_option
    op
    let live = (v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 20u) & (-i(vsup) lt 500u) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)
    set live = "$&live"
    let idd_now = -i(vsup)
    set idd_first = "$&idd_now"
    if $live
      reset
      option $op_option
      op
      let live = (v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 20u) & (-i(vsup) lt 500u) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)
      let live = live & (abs(-i(vsup) - $idd_first) lt 1m*$idd_first)
      set live = "$&live"
    end
  end
end
foreach step 100n 150n 70n
  if $live = 0
    optran 0 0 0 $step 30u 10u
    set op_method = "transient $step"
    set again = 0
    op
    let live = (v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 20u) & (-i(vsup) lt 500u) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)
    set live = "$&live"
    let idd_now = -i(vsup)
    set idd_first = "$&idd_now"
    if $live
      op
      let live = (v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 20u) & (-i(vsup) lt 500u) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)
      let live = live & (abs(-i(vsup) - $idd_first) lt 1m*$idd_first)
      set live = "$&live"
    end
  end
end
let idd = -i(vsup)*1e6
* the step's nominal gain, from the code on the pins
let code = 4*(v(g2) gt v(vdd)/2) + 2*(v(g1) gt v(vdd)/2) + (v(g0) gt v(vdd)/2)
let nomdb = 6*code - 6*(code - 4)*(code gt 4)
set idd_ua = "$&idd"
set nominal = "$&nomdb"
echo "operating point: $op_method, idd $idd_ua uA"

if $again
  reset
  option $op_option
end

* GAIN AND BANDWIDTH
ac dec 10 100 1e8
let gd = db(v(outp) - v(outn))
meas ac g1k find gd at=1e3
let err = g1k - $nominal
let edge = g1k - 3
meas ac bw when gd=$&edge fall=1
* no live point by any method prints no figure, so the run gives no value
if $live
  echo "err_db = $&err"
  echo "bw_hz = $&bw"
  echo "idd_ua = $idd_ua"
else
  echo "no live operating point by any method: no figure"
end
.endc
.end
