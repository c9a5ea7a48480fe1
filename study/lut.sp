* dhalayoutkit device tables: one device of each type and length, VGS swept at each VDS and VSB
* The runner puts the kit's .lib line and a .temp after this title and runs the deck in its own folder.
.param wf = 4
.param nf = 2

* BIAS
* vg, vd and vb hold the n-channel gate, drain and body; the p-channel nodes are
* their negatives, so every device sees the same magnitudes.
vg gn 0 0 ac 1
vd dn 0 0.15
vb bn 0 0
eg gp 0 gn 0 -1
ed dp 0 dn 0 -1
eb bp 0 bn 0 -1

* DEVICES
* Each drain comes through its own ammeter, whose current a 1 Ohm CCVS adds to
* the noise output, so the output density holds every device's drain current
* noise and ngspice lists each device's share. The kit's nfet_03v3_nvt has
* bins up to L = 0.908 um only.
vap350 dp dp350 0
xp350 dp350 gp 0 bp sky130_fd_pr__pfet_01v8_lvt w={wf*nf} l=0.35 nf={nf}
vap450 dp dp450 0
xp450 dp450 gp 0 bp sky130_fd_pr__pfet_01v8_lvt w={wf*nf} l=0.45 nf={nf}
vap500 dp dp500 0
xp500 dp500 gp 0 bp sky130_fd_pr__pfet_01v8_lvt w={wf*nf} l=0.5 nf={nf}
vap1000 dp dp1000 0
xp1000 dp1000 gp 0 bp sky130_fd_pr__pfet_01v8_lvt w={wf*nf} l=1 nf={nf}
vap2000 dp dp2000 0
xp2000 dp2000 gp 0 bp sky130_fd_pr__pfet_01v8_lvt w={wf*nf} l=2 nf={nf}
vap4000 dp dp4000 0
xp4000 dp4000 gp 0 bp sky130_fd_pr__pfet_01v8_lvt w={wf*nf} l=4 nf={nf}
vap8000 dp dp8000 0
xp8000 dp8000 gp 0 bp sky130_fd_pr__pfet_01v8_lvt w={wf*nf} l=8 nf={nf}
van350 dn dn350 0
xn350 dn350 gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={wf*nf} l=0.35 nf={nf}
van450 dn dn450 0
xn450 dn450 gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={wf*nf} l=0.45 nf={nf}
van500 dn dn500 0
xn500 dn500 gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={wf*nf} l=0.5 nf={nf}
van1000 dn dn1000 0
xn1000 dn1000 gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={wf*nf} l=1 nf={nf}
van2000 dn dn2000 0
xn2000 dn2000 gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={wf*nf} l=2 nf={nf}
van4000 dn dn4000 0
xn4000 dn4000 gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={wf*nf} l=4 nf={nf}
van8000 dn dn8000 0
xn8000 dn8000 gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={wf*nf} l=8 nf={nf}
vav500 dn dv500 0
xv500 dv500 gn 0 bn sky130_fd_pr__nfet_03v3_nvt w={wf*nf} l=0.5 nf={nf}
vav700 dn dv700 0
xv700 dv700 gn 0 bn sky130_fd_pr__nfet_03v3_nvt w={wf*nf} l=0.7 nf={nf}
vav900 dn dv900 0
xv900 dv900 gn 0 bn sky130_fd_pr__nfet_03v3_nvt w={wf*nf} l=0.9 nf={nf}

* NOISE OUTPUT
hp350 s1 0 vap350 1
hp450 s2 s1 vap450 1
hp500 s3 s2 vap500 1
hp1000 s4 s3 vap1000 1
hp2000 s5 s4 vap2000 1
hp4000 s6 s5 vap4000 1
hp8000 s7 s6 vap8000 1
hn350 s8 s7 van350 1
hn450 s9 s8 van450 1
hn500 s10 s9 van500 1
hn1000 s11 s10 van1000 1
hn2000 s12 s11 van2000 1
hn4000 s13 s12 van4000 1
hn8000 s14 s13 van8000 1
hv500 s15 s14 vav500 1
hv700 s16 s15 vav700 1
hv900 s17 s16 vav900 1

.control
set num_threads=1
set devices = ( xp350.msky130_fd_pr__pfet_01v8_lvt xp450.msky130_fd_pr__pfet_01v8_lvt xp500.msky130_fd_pr__pfet_01v8_lvt xp1000.msky130_fd_pr__pfet_01v8_lvt xp2000.msky130_fd_pr__pfet_01v8_lvt xp4000.msky130_fd_pr__pfet_01v8_lvt xp8000.msky130_fd_pr__pfet_01v8_lvt xn350.msky130_fd_pr__nfet_01v8_lvt xn450.msky130_fd_pr__nfet_01v8_lvt xn500.msky130_fd_pr__nfet_01v8_lvt xn1000.msky130_fd_pr__nfet_01v8_lvt xn2000.msky130_fd_pr__nfet_01v8_lvt xn4000.msky130_fd_pr__nfet_01v8_lvt xn8000.msky130_fd_pr__nfet_01v8_lvt xv500.msky130_fd_pr__nfet_03v3_nvt xv700.msky130_fd_pr__nfet_03v3_nvt xv900.msky130_fd_pr__nfet_03v3_nvt )
save gn
foreach dev $devices
  foreach par id gm gds gmbs vdsat vds vgs vth cgso cgdo cgs cgd cgb capbd capbs
    save @m.{$dev}[{$par}]
  end
end

* VGS SWEEPS
* One line a device, bias and value, each holding the whole sweep.
foreach vds 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.75 0.9
  alter vd dc = $vds
  foreach vsb 0 0.4
    alter vb dc = -$vsb
    dc vg -0.5 1.2 0.01
    foreach dev $devices
      let points = length(gn)
      echo dc $dev $vds $vsb points = $&points
      let val = gn
      echo dc $dev $vds $vsb vgs_terminal = $&val
      foreach par id gm gds gmbs vdsat vds vgs vth cgso cgdo cgs cgd cgb capbd capbs
        let val = @m.{$dev}[{$par}]
        echo dc $dev $vds $vsb $par = $&val
      end
    end
  end
end

* NOISE
* At every fifth point of the sweep. One line a device and bias, its drain
* current noise density (A^2/Hz) at the frequencies of the first line. The save
* list of the sweeps would hide the noise vectors, so it is deleted first. The
* densities are printed squared because the kit's channel noise goes below zero
* for some devices in deep triode, which would print as nan. They stop at 1 MHz
* because above it the noise of the drain and body resistances, reaching the
* held drain through its capacitance, rises with f.
delete all
set sqrnoise
noise v(s17) vg dec 1 10 1e6 1
setplot previous
let val = frequency
echo noise frequencies = $&val
destroy all
foreach vds 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.75 0.9
  alter vd dc = $vds
  foreach vsb 0 0.4
    alter vb dc = -$vsb
    foreach vgs -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2
      alter vg dc = $vgs
      noise v(s17) vg dec 1 10 1e6 1
      setplot previous
      foreach dev $devices
        let val = onoise.m.{$dev}
        echo noise $dev $vds $vsb $vgs = $&val
      end
      destroy all
    end
  end
end
.endc
.end
