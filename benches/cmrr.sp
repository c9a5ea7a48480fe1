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

.control
set num_threads=1
* each .ac keeps the operating point it solved, for the live check
option keepopinfo

* LIVE POINT
* As in the gain bench: outputs and X nodes inside the rails, 30 to 500 uA from
* VDD, 0.05 to 0.5 V across RREF, nb, dp and dn above 0.2 V, under 1 nA into each
* input.
set livecheck = "(v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 30u) & (-i(vsup) lt 500u) & (v(vdd) - v(xdut.rsrc) gt 0.05) & (v(vdd) - v(xdut.rsrc) lt 0.5) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)"

* OPERATING POINT AND INP ALONE
* The ways of the gain bench in its order (20, 0, 1, 50, -1), each an .ac with
* INP driven, taken at the first live point. The loop variable is not called
* method: a variable of that name is passed to the simulator as an option.
alter vinp ac = 1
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
    ac lin 1 1 1
    set drive_p = $curplot
    setplot previous
    let live = $livecheck
    set live = "$&live"
    let idd = -i(vsup)*1e6
    set idd_ua = "$&idd"
    echo "operating point: $op_method, idd $&idd uA, outp $&v(outp) V, outn $&v(outn) V"
    setplot $drive_p
  end
end
let a11 = v(outp)
let a21 = v(outn)

* INN ALONE, THEN VDD ALONE
* Each .ac solves its point again by the way taken above, so each point is
* checked too, and must draw the same supply current within 0.1 %. Without a
* live first point they are not run.
if $live
  alter vinp ac = 0
  alter vinn ac = 1
  * drive 2 is INN, drive 3 VDD
  foreach drive 2 3
    if $drive = 3
      alter vinn ac = 0
      alter vsup ac = 1
    end
    ac lin 1 1 1
    set drive_plot = $curplot
    setplot previous
    let same = $livecheck & (abs(-i(vsup)*1e6 - $idd_ua) lt 1m*$idd_ua)
    let live = $live & same
    set live = "$&live"
    setplot $drive_plot
    if $drive = 2
      set drive_n = $curplot
      let a12 = v(outp)
      let a22 = v(outn)
    end
  end
  echo "operating points of the three drives: live $live"
end

* REJECTION
* A symmetric schematic gives a common-mode or supply term at the solver's
* resolution, so each ratio stops at 200 dB: a term under 1e-10 of the
* differential gain is read as 1e-10 of it, and a note says so.
if $live = 0
  echo "no live operating point by any method: no figure"
else
  let asd = mag(v(outp) - v(outn))
  let adm = mag(({$drive_p}.a11 - {$drive_n}.a12 - {$drive_p}.a21 + {$drive_n}.a22)/2)
  let acd = mag({$drive_p}.a11 + {$drive_n}.a12 - {$drive_p}.a21 - {$drive_n}.a22)
  let floor = 1e-10*adm
  let gained = adm gt 1e-3
  set gained = "$&gained"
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
