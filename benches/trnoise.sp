* trnoise: transient noise of bridge_pga from its 1 kOhm bridge arms against .noise
* INP and INN each sit at vdd/2 behind 1 kOhm, with a transient noise source in
* series with each resistor for its thermal noise at the circuit temperature;
* G2..G0 take gain_code's bits at 0 V or vdd; 2 pF from each output to ground.
* rms_tran is the rms of the transient's differential output over a band of whole
* FFT bins, rms_noise the rms of the two resistors' own .noise contributions over
* the same band, shaped as the transient sources are, and ratio is the first over
* the second. Both rms values are in volts.

.param gain_code = 4
.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}
.param arm_ohm = 1k
.param sample_time = 125n
.param quiet_time = 500n

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 dc {vdd} ac 0
vg2 g2 0 {b2*vdd}
vg1 g1 0 {b1*vdd}
vg0 g0 0 {b0*vdd}
cloadp outp 0 2p
cloadn outn 0 2p

* BRIDGE ARMS
* ngspice's trnoise source draws a new sequence in every run whatever the seed,
* so the arms take trrandom's Gaussian samples, which follow the run's seed. Each
* sample of 1 V rms is held for sample_time from quiet_time on, and the B source
* scales it by sqrt(2kTR/sample_time) at the circuit temperature itself (temper),
* so that each arm carries 4kTR of one-sided density at any .temp.
vinp midp 0 dc {vdd/2} ac 1
vinn midn 0 dc {vdd/2} ac 0
bthermp midp armp v = v(unitp)*sqrt(2*1.380649e-23*(temper + 273.15)*{arm_ohm}/{sample_time})
bthermn midn armn v = v(unitn)*sqrt(2*1.380649e-23*(temper + 273.15)*{arm_ohm}/{sample_time})
rarmp armp inp {arm_ohm}
rarmn armn inn {arm_ohm}
vunitp unitp 0 dc 0 trrandom(2 {sample_time} {quiet_time} 1 0)
vunitn unitn 0 dc 0 trrandom(2 {sample_time} {quiet_time} 1 0)

.control
set num_threads=1

* RECORD AND BAND
* The record is 512 samples, 64 us from quiet_time on, read from the output on a
* grid of a quarter sample (2048 points), so that nothing above the band folds
* back into it. The band is whole FFT bins, 2 to 224 (23 kHz to 3.5 MHz), well
* past the block's 2 MHz edge at 24 dB, above which it falls 12 dB an octave.
* The block's noise fills about 136 independent bins, so a seed's draw lies
* within about 4 % (1 sigma) of the .noise figure.
let sample = 125n
let quiet = 500n
let grid = sample/4
let points = 2048
let first_bin = 2
let last_bin = 224
let bin_hz = 1/(points*grid)
let band_low = (first_bin - 0.5)*bin_hz
let band_high = (last_bin + 0.5)*bin_hz
let band_points = last_bin - first_bin + 2
let stop = quiet + (points - 1)*grid
* The truncation test passes 100 uV of noise on nodes near 1 V in long steps, so
* the step is limited here: steps of up to 50 ns read the block 6 % low at 2 MHz
* against .ac, and a quarter sample leaves 0.4 % (11 tones, trnoise sources).
let step_limit = sample/4
set band_low = "$&band_low"
set band_high = "$&band_high"
set band_points = "$&band_points"

* LIVE POINT
* Both outputs and both X nodes inside the rails; 30 to 500 uA from VDD; the
* reference current flowing (0.05 to 0.5 V across RREF, 0.3 to 3 uA at its
* 167 kOhm); the reference gate nb and M1's drains dp and dn (M2's gates, where
* M1's sinks set its current) above 0.2 V, as the halves have a second state with
* M1 and M2 off; under 1 nA into each input, which drives only gates, so that an
* unsettled transient end is refused.
set livecheck = "(v(outp) gt 0) & (v(outp) lt v(vdd)) & (v(outn) gt 0) & (v(outn) lt v(vdd)) & (v(xdut.xp) gt 0) & (v(xdut.xp) lt v(vdd)) & (v(xdut.xn) gt 0) & (v(xdut.xn) lt v(vdd)) & (-i(vsup) gt 30u) & (-i(vsup) lt 500u) & (v(vdd) - v(xdut.rsrc) gt 0.05) & (v(vdd) - v(xdut.rsrc) lt 0.5) & (v(xdut.nb) gt 0.2) & (v(xdut.dp) gt 0.2) & (v(xdut.dn) gt 0.2) & (abs(i(vinp)) lt 1n) & (abs(i(vinn)) lt 1n)"

* OPERATING POINT
* The ways of the gain bench in its order (20, 0, 1, 50, -1). A transient of one
* step, before the arms move, gives each way's point for the live check; source
* stepping can pass in .noise and fail in a transient (it does on the block at
* tt), so the .noise of that way must then solve the same point, M1's gm on each
* side within 1e-6. The loop variable is not called method: a variable of that
* name is passed to the simulator as its integration method.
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
    tran $&grid $&grid
    let live = $livecheck
    let live = live[0]
    let idd = -i(vsup)[0]*1e6
    set idd_ua = "$&idd"
    let m1p = @m.xdut.xm1p.msky130_fd_pr__pfet_01v8_lvt[gm]
    let m1n = @m.xdut.xm1n.msky130_fd_pr__pfet_01v8_lvt[gm]
    set tranplot = $curplot
    noise v(outp,outn) vinp lin $band_points $band_low $band_high 1
    let same = (abs(@m.xdut.xm1p.msky130_fd_pr__pfet_01v8_lvt[gm]/{$tranplot}.m1p - 1) lt 1e-6) & (abs(@m.xdut.xm1n.msky130_fd_pr__pfet_01v8_lvt[gm]/{$tranplot}.m1n - 1) lt 1e-6)
    let live = {$tranplot}.live & same
    set live = "$&live"
  end
end
echo "operating point: $op_method, idd $idd_ua uA"

if $live = 0
  echo "no live operating point by any method, or .noise solved another: no figure"
else
  * .NOISE OVER THE BAND
  * The held samples shape the arms' density by sinc^2 of frequency times the
  * sample (0.51 at the band's top), so the .noise density is weighted by it.
  * Trapezoids over one point a bin.
  setplot previous
  let density = onoise_rarmp^2 + onoise_rarmn^2
  let phase = pi*frequency*sample
  let shaped = density*(sin(phase)/phase)^2
  let ends = length(shaped) - 1
  let power_noise = (mean(shaped)*length(shaped) - (shaped[0] + shaped[ends])/2)*bin_hz
  let power_flat = (mean(density)*length(density) - (density[0] + density[ends])/2)*bin_hz
  let shaped_share = power_noise/power_flat
  echo "the held samples leave $&shaped_share of the arms' .noise power in the band"
  set densityplot = $curplot

  * TRANSIENT
  * Only the arms move, from quiet_time on; the point at 0 s must be the one
  * checked above, by its supply current within 0.1 %.
  tran $&grid $&stop $&quiet $&step_limit
  let start_live = $livecheck
  let start_live = start_live[0]
  let start_idd = -i(vsup)[0]*1e6
  let same = start_live & (abs(start_idd - $idd_ua) lt 1m*start_idd)
  set same = "$&same"
  linearize v(outp) v(outn)
  let record = length(time)
  set record = "$&record"
  let out = v(outp) - v(outn)
  set specwindow = none
  fft out
  * placeholders, which a failed measurement leaves in place
  let rms_tran = -1
  let rms_noise = -1
  let ratio = -1
  * each bin's magnitude is a sine amplitude, so its power is half its square
  let amplitude = mag(out)
  let inband = amplitude[$&first_bin, $&last_bin]
  let power_tran = mean(inband*inband)*length(inband)/2
  let rms_tran = sqrt(power_tran)
  let rms_noise = sqrt({$densityplot}.power_noise)
  let ratio = rms_tran/rms_noise
  let measured = (rms_tran gt 0) & (rms_noise gt 0) & (ratio gt 0)
  set measured = "$&measured"
  echo "band $band_low to $band_high Hz, record of $record points"

  * FIGURES
  set complete = 1
  if $same = 0
    echo "the transient started from another point: no figure"
    set complete = 0
  end
  if $record ne $&points
    echo "record of $record points, not $&points: no figure"
    set complete = 0
  end
  if $measured = 0
    echo "a measurement failed: no figure"
    set complete = 0
  end
  if $complete = 1
    echo "ratio = $&ratio"
    echo "rms_tran = $&rms_tran"
    echo "rms_noise = $&rms_noise"
  end
end
.endc
.end
