* bridge_pga start-up: VDD ramps from 0 to vdd in 10 us from every node at 0 V, reference current at the end and at the .op
* The runner puts the kit's .lib, .temp and .param vdd after the title line and
* writes the block's netlist beside this deck as bridge_pga.spice.
.include bridge_pga.spice
.param ramp = 10u

* source stepping alone finds the operating point; plain Newton can settle where
* the res_xhigh_po bodies' voltage coefficient puts the outputs a volt below ground
.options noopiter gminsteps=0

* SUPPLY AND INPUTS
* The .tran starts from the pwl values at 0 and the .op takes the dc values.
xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vinp inp 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
vinn inn 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save all @m.xdut.xrpa.msky130_fd_pr__pfet_01v8_lvt[id]

* uic skips the .op, so every node and capacitor starts at 0 V
tran 0.5u 100u uic
let iref = @m.xdut.xrpa.msky130_fd_pr__pfet_01v8_lvt[id]
let iref_end = iref[length(iref) - 1]
let t_end = time[length(time) - 1]
echo "t_end = $&t_end"
echo "iref_end = $&iref_end"

op
let iref_op = @m.xdut.xrpa.msky130_fd_pr__pfet_01v8_lvt[id]
echo "iref_op = $&iref_op"
.endc
.end
