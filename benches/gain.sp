* gain: differential gain error at 1 kHz, -3 dB bandwidth and supply current of bridge_pga
* .op then .ac. The inputs sit at vdd/2, driven +0.5 and -0.5 in .ac; G2..G0 take
* gain_code's bits at 0 V or vdd; 2 pF from each output to ground. err_db is the gain
* at 1 kHz less its step's nominal 0, 6, 12, 18 or 24 dB (codes 5 to 7: 24 dB), bw_hz
* the frequency where the gain falls 3 dB below its 1 kHz value, idd_ua the current
* drawn from vdd at the operating point.

.param gain_code = 4
.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}
.param nominal_db = {6*min(gain_code, 4)}

* The kit's res_xhigh_po body turns negative some tens of volts across a unit, and
* Newton from all nodes at 0 V can settle where such bodies feed the block (outputs
* a volt below ground), or overflow the body's expression on the way. The operating
* point is therefore found by source stepping alone, from the supply at zero up.
.options noopiter gminsteps=0

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 {vdd}
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
vg2 g2 0 {b2*vdd}
vg1 g1 0 {b1*vdd}
vg0 g0 0 {b0*vdd}
cloadp outp 0 2p
cloadn outn 0 2p
* the step's nominal gain as a voltage, for the .control block
vnom nom 0 {nominal_db}

.control
set num_threads=1
op
let idd = -i(vsup)*1e6
let nomdb = v(nom)
set idd_ua = "$&idd"
set nominal = "$&nomdb"
ac dec 20 1 1e9
let gd = db(v(outp) - v(outn))
meas ac g1k find gd at=1e3
let err = g1k - $nominal
let edge = g1k - 3
meas ac bw when gd=$&edge fall=1
echo "err_db = $&err"
echo "bw_hz = $&bw"
echo "idd_ua = $idd_ua"
.endc
.end
