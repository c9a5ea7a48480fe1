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

.control
set num_threads=1
* each .ac keeps the operating point it solved, for the live check
option keepopinfo

* LIVE POINT
* Both outputs and both X nodes inside the rails; 30 to 500 uA from VDD; the
* reference current flowing (0.05 to 0.5 V across RREF, 0.3 to 3 uA at its
* 167 kOhm); the reference gate nb and M1's drains dp and dn (M2's gates, where
* M1's sinks set its current) above 0.2 V, as the halves have a second state with
* M1 and M2 off; under 1 nA into each input, which drives only gates, so that an
* unsettled transient end is refused.
set livecheck = "(v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 30u) & (-i(vsup) lt 500u) & (v(vdd) - v(xdut.rsrc) gt 0.05) & (v(vdd) - v(xdut.rsrc) lt 0.5) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)"

* OPERATING POINT
* Each .ac solves the point itself, and its figures are read only where that
* point is live. The ways, in turn, each only where the one before gave no live
* point: classic source stepping of 20 steps, dynamic gmin stepping, source
* stepping of 1 and 50 steps (20, 0, 1, 50), and last a transient with the
* supply ramped over 10 us (-1). A static way that fails hands over to ngspice's
* own transient, whose unsettled end the input-current limit refuses.
* The loop variable is not called method: a variable of that name is passed to
* the simulator as its integration method.
set live = 0
foreach way 20 0 1 50 -1
  if $live = 0
    if $way gt 0
      set op_method = "source stepping of $way steps"
      option noopiter gminsteps=0 srcsteps=$way
    end
    if $way = 0
      set op_method = "dynamic gmin stepping"
      option noopiter gminsteps=1 srcsteps=0
    end
    if $way lt 0
      set op_method = "transient with the supply ramped over 10 us"
      optran 0 0 0 100n 30u 10u
    end
    ac dec 10 100 1e8
    set acplot = $curplot
    setplot previous
    let live = $livecheck
    set live = "$&live"
    let idd = -i(vsup)*1e6
    set idd_ua = "$&idd"
    * the step's nominal gain, from the code on the pins
    let code = 4*(v(g2) gt v(vdd)/2) + 2*(v(g1) gt v(vdd)/2) + (v(g0) gt v(vdd)/2)
    let nomdb = 6*code - 6*(code - 4)*(code gt 4)
    set nominal = "$&nomdb"
    setplot $acplot
  end
end
echo "operating point: $op_method, idd $idd_ua uA"

* GAIN AND BANDWIDTH
let gd = db(v(outp) - v(outn))
meas ac g1k find gd at=1e3
let err = g1k - $nominal
let edge = g1k - 3
meas ac bw when gd=$&edge fall=1
if $live
  echo "err_db = $&err"
  echo "bw_hz = $&bw"
  echo "idd_ua = $idd_ua"
else
  echo "no live operating point by any method: no figure"
end
.endc
.end
