* loop: return ratios of bridge_pga's differential, CMFB and local loops by Tian probes
* dhalayoutkit.loop runs this deck on a copy of the block with five probes cut in:
* vprb_rfp and vprb_rfn in series with Rf's ends on xp and xn, vprb_cm between the
* CMFB amplifier's output and the gates of MCp and MCn, vprb_dp and vprb_dn between
* M1's drain and the gates of M2 and M3. Each has a current source iprb_* into its
* plus node. At dc 0 and ac 0 a probe is a short and an open, so every loop stays
* closed. Each loop takes two runs, a voltage drive and a current drive, written to
* loop_<loop>_<drive>.raw; the module reads them and prints the phase margins.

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
set filetype=ascii
* each .ac keeps the operating point it solved, for the op files
option keepopinfo

* LIVE POINT
* Both outputs and both X nodes inside the rails; 30 to 500 uA from VDD; the
* reference current flowing (0.05 to 0.5 V across RREF, 0.3 to 3 uA at its
* 167 kOhm); the reference gate nb and M1's drains dp and dn (M2's gates, where
* M1's sinks set its current) above 0.2 V, as the halves have a second state with
* M1 and M2 off; under 1 nA into each input, which drives only gates, so that an
* unsettled transient end is refused.
set livecheck = "(v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 30u) & (-i(vsup) lt 500u) & (v(vdd) - v(xdut.rsrc) gt 0.05) & (v(vdd) - v(xdut.rsrc) lt 0.5) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)"

* THE SWEEP
* 20 points a decade from 1 Hz, where every loop is at its DC value, to 10 GHz,
* past the local loop's crossing.
set sweep = "dec 20 1 1e10"

* DRIVES
* The module writes here one vector a probe source, of its ac magnitude in each
* run, and the names of the runs in order.

* the run index lives in the const plot, which every later plot can read
let run = 0

* OPERATING POINT
* The point is solved by the gain bench's ways in turn: source stepping of 20
* steps, dynamic gmin stepping, source stepping of 1 and 50 steps, and a
* transient with the supply ramped over 10 us. It is written to
* loop_solve_op.raw.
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
    op
    let live = $livecheck
    set live = "$&live"
  end
end
echo "operating point: $op_method"

* RUNS
* Every .ac solves its point again from scratch, which costs about 170 Newton
* iterations by source stepping. Each MOS device is given the solved point's
* voltages as its initial condition instead, and every run starts plain Newton
* there and converges in a few iterations. The module holds the runs' points
* to one another and to the solved one.
if $live
  write loop_solve_op.raw v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn) v(xdut.cmfb) v(xdut.nb) i(vsup)
  * DEVICE STATES
  option noopiter=0
  foreach name $runs
    alter @v.xdut.vprb_rfp[acmag] = vprb_rfp[run]
    alter @v.xdut.vprb_rfn[acmag] = vprb_rfn[run]
    alter @v.xdut.vprb_cm[acmag] = vprb_cm[run]
    alter @v.xdut.vprb_dp[acmag] = vprb_dp[run]
    alter @v.xdut.vprb_dn[acmag] = vprb_dn[run]
    alter @i.xdut.iprb_rfp[acmag] = iprb_rfp[run]
    alter @i.xdut.iprb_rfn[acmag] = iprb_rfn[run]
    alter @i.xdut.iprb_cm[acmag] = iprb_cm[run]
    alter @i.xdut.iprb_dp[acmag] = iprb_dp[run]
    alter @i.xdut.iprb_dn[acmag] = iprb_dn[run]
    ac $sweep
    set acplot = $curplot
    setplot previous
    write loop_{$name}_op.raw v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn) v(xdut.cmfb) v(xdut.nb) i(vsup)
    setplot $acplot
    write loop_{$name}.raw v(xdut.xp) v(xdut.xn) v(xdut.cmfb) v(xdut.dp) v(xdut.dn) i(v.xdut.vprb_rfp) i(v.xdut.vprb_rfn) i(v.xdut.vprb_cm) i(v.xdut.vprb_dp) i(v.xdut.vprb_dn)
    let run = run + 1
  end
  rusage totiter
else
  echo "no live operating point by any way: no figure"
end
.endc
.end
