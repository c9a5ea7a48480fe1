* cmrr: DC common-mode and supply rejection of bridge_pga from its single-ended gains at 1 Hz
* The inputs sit at vdd/2 and G2..G0 take gain_code's bits at 0 V or vdd; 2 pF from each
* output to ground. Three .ac runs at 1 Hz drive INP alone, INN alone and VDD alone with
* 1 V. Aij is output i (OUTP, OUTN) per input j (INP, INN). The differential gain is
* (A11 - A12 - A21 + A22)/2, the differential output per common-mode input is
* A11 + A12 - A21 - A22, and cmrr_db is the first over the second. psrr_db is the
* differential gain over the differential output per volt on VDD.
.param gain_code = 4
.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 dc {vdd} ac 0
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0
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
echo "operating point: $op_method, idd $&idd uA, outp $&v(outp) V, outn $&v(outn) V"

* SINGLE-ENDED GAINS
if $again
  reset
  option $op_option
end
alter vinp ac = 1
ac lin 1 1 1
let a11 = v(outp)
let a21 = v(outn)
set drive_p = $curplot
if $again
  reset
  option $op_option
end
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 1 1
let a12 = v(outp)
let a22 = v(outn)
set drive_n = $curplot
if $again
  reset
  option $op_option
end
alter vinn ac = 0
alter vsup ac = 1
ac lin 1 1 1
let asd = mag(v(outp) - v(outn))

* REJECTION
* A symmetric schematic gives a common-mode or supply term at the solver's
* resolution, so each ratio stops at 200 dB: a term under 1e-10 of the
* differential gain is read as 1e-10 of it, and a note says so.
let adm = mag(({$drive_p}.a11 - {$drive_n}.a12 - {$drive_p}.a21 + {$drive_n}.a22)/2)
let acd = mag({$drive_p}.a11 + {$drive_n}.a12 - {$drive_p}.a21 - {$drive_n}.a22)
let floor = 1e-10*adm
let gained = adm gt 1e-3
set gained = "$&gained"
if $live = 0
  echo "no live operating point by any method: no figure"
else
  if $gained = 0
    echo "differential gain $&adm below 1e-3: no figure"
  else
    if acd lt floor
      echo "note: common-mode term below 1e-10 of the differential gain, cmrr_db at its ceiling"
      let acd = floor
    end
    if asd lt floor
      echo "note: supply term below 1e-10 of the differential gain, psrr_db at its ceiling"
      let asd = floor
    end
    let cmrr = 20*log10(adm/acd)
    let psrr = 20*log10(adm/asd)
    echo "cmrr_db = $&cmrr"
    echo "psrr_db = $&psrr"
  end
end
.endc
.end
