* noise: input-referred noise density of bridge_pga at 100 kHz and 100 Hz
* The inputs sit at vdd/2, driven by one noiseless source vdif through two ideal
* halves (+0.5 and -0.5), so that vdif is the differential input. G2..G0 take
* gain_code's bits at 0 V or vdd; 2 pF from each output to ground. en_100k and
* en_100 are the density of v(outp, outn) over the differential gain, from vdif
* to v(outp, outn), at the same frequency, in nV/rtHz. Every res_xhigh_po body of the block carries its
* noise companion, written with the netlist by `make netlists`, since ngspice
* gives the body no thermal noise.

.param gain_code = 4
.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
.include $ROOT/build/spice/bridge_pga_companions.sp
vsup vdd 0 dc {vdd}
vcm cm 0 dc {vdd/2}
vdif dif 0 dc 0 ac 1
einp ep cm dif 0 0.5
einn en cm dif 0 -0.5
vinp inp ep dc 0
vinn inn en dc 0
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
    ac dec 1 100 1e5
    set acplot = $curplot
    setplot previous
    set opplot = $curplot
    let live = $livecheck
    set live = "$&live"
    let idd = -i(vsup)*1e6
    set idd_ua = "$&idd"
    setplot $acplot
    let m1p = @m.xdut.xm1p.msky130_fd_pr__pfet_01v8_lvt[gm]
    let m1n = @m.xdut.xm1n.msky130_fd_pr__pfet_01v8_lvt[gm]
  end
end
echo "operating point: $op_method, idd $idd_ua uA"

* NOISE
* .noise solves its own operating point, from scratch and by the way that gave
* the live one; M1's gm on each side must come back the same, or the densities
* belong to another point. The last argument keeps every device's contribution.
let gd = mag(v(outp) - v(outn))
noise v(outp, outn) vdif dec 1 100 1e5 1
setplot previous
let same = (abs(@m.xdut.xm1p.msky130_fd_pr__pfet_01v8_lvt[gm]/{$acplot}.m1p - 1) lt 1e-6) & (abs(@m.xdut.xm1n.msky130_fd_pr__pfet_01v8_lvt[gm]/{$acplot}.m1n - 1) lt 1e-6)
let en = onoise_spectrum / {$acplot}.gd * 1e9
let f = real(frequency)
let grid = (abs(f[0]/100 - 1) lt 1e-6) & (abs(f[3]/1e5 - 1) lt 1e-6)
let en_100k = en[3]
let en_100 = en[0]
if $live & same & grid
  echo "en_100k = $&en_100k"
  echo "en_100 = $&en_100"
else
  echo "no live operating point, or .noise solved another: no figure"
end

* RECORD
* every device's density and the operating point, for the noise study
set filetype = ascii
write noise_spectrum.raw
setplot $opplot
write noise_op.raw
.endc
.end
