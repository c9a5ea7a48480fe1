* startup: time from the end of a 10 us supply ramp until bridge_pga holds its operating point
* VDD ramps from 0 V to vdd in 10 us from every node at 0 V; the inputs follow at
* VDD/2 and G2..G0 at gain_code's bits times VDD; 2 pF from each output to ground.
* t_on_us is the last time, less the ramp, that either output is more than 10 mV
* from its .op level or the supply current more than 50 % from its own, clamped at 0.
* A record that ends out of band prints its end less the ramp, 60 us.

.param gain_code = 4
.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 dc {vdd}
ebridgep bridgep 0 vdd 0 0.5
ebridgen bridgen 0 vdd 0 0.5
vinp inp bridgep dc 0
vinn inn bridgen dc 0
eg2 g2 0 vdd 0 {b2}
eg1 g1 0 vdd 0 {b1}
eg0 g0 0 vdd 0 {b0}
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1

* LIVE POINT
set livecheck = "(v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 30u) & (-i(vsup) lt 500u) & (v(vdd) - v(xdut.rsrc) gt 0.05) & (v(vdd) - v(xdut.rsrc) lt 0.5) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)"

* OPERATING POINT
* The ways and their order are those of the gain bench. The loop variable is
* not called method: a variable of that name is passed to the simulator as its
* integration method.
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
    set opplot = $curplot
    let live = $livecheck
    set live = "$&live"
    let level_p = v(outp)
    let level_n = v(outn)
    let level_i = -i(vsup)
  end
end
let idd = level_i*1e6
echo "operating point: $op_method, idd $&idd uA"

* START FROM ZERO
* The ramp is put on vsup only now: the ramped-transient way takes a source's
* transient value at time 0, so a pwl on its line would give that way a supply
* at 0 V. uic skips the .op, so every node and capacitor starts at 0 V. A step
* limit of 0.2 us reads t_on within 0.03 us of a 0.05 us limit at tt, 1.5 V,
* 27 C and at ss and sf, -40 C; 0.5 us moved it by 4.6 us at tt, and 0.3 us
* would save under a fifth of the run.
if $live
  let top = v(vdd)
  alter @vsup[pwl] = [ 0 0 10u $&top ]
  save v(outp) v(outn) i(vsup)
  tran 0.2u 70u 0 0.2u uic

  * BANDS
  * Each trace's error over its own band, out of band above 1. The supply
  * current's band is 50 % because it stands guard against a reference that has
  * not started, which draws next to nothing. In the first schematic run of this
  * bench over the row's 30 conditions, a started block was still up to 29 % off
  * its current when its outputs settled, and that slow tail is not start-up.
  let errp = abs(v(outp) - {$opplot}.level_p)/10m
  let errn = abs(v(outn) - {$opplot}.level_n)/10m
  let erri = abs(-i(vsup) - {$opplot}.level_i)/(0.5*{$opplot}.level_i)

  * SETTLE TIME
  * Each trace settles at its last sample out of band, read linearly to the next
  * sample; a trace out of band at the end of the record settles there.
  let count = length(time)
  let index = vector(count)
  let settled = 0
  let ended = 0
  foreach error errp errn erri
    let trace = $error
    let last = vecmax((trace gt 1)*(index + 1)) - 1
    let at = time[0]
    if last ge count - 1
      let at = time[count - 1]
      let ended = 1
    end
    if (last ge 0) & (last lt count - 1)
      let next = last + 1
      let at = time[last] + (time[next] - time[last])*(trace[last] - 1)/(trace[last] - trace[next])
    end
    if at gt settled
      let settled = at
    end
  end
  if ended
    echo "out of band at the end of the record: the block did not start"
  end
  let t_on = (settled - 10u)*1e6
  if t_on lt 0
    let t_on = 0
  end
  echo "t_on_us = $&t_on"

  * RECORD
  * the transient and the operating point, for the hand reading
  set filetype = ascii
  write startup_tran.raw v(outp) v(outn) i(vsup)
  setplot $opplot
  write startup_op.raw v(outp) v(outn) i(vsup)
else
  echo "no live operating point by any method: no figure"
end
.endc
.end
