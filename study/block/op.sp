* bridge_pga reference at its operating point: RPA's current and VSG, RREF's drop, the start-up device's bias
* The runner puts the kit's .lib, .temp and .param vdd after the title line and
* writes the block's netlist beside this deck as bridge_pga.spice.
.include bridge_pga.spice

* the operating point comes from a ramped transient (optran), as in benches/gain.sp:
* Newton can settle where the res_xhigh_po bodies' voltage coefficient puts the
* outputs a volt below ground
.options method=gear

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 {vdd}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
optran 0 0 0 200n 30u 10u
op
let iref = @m.xdut.xrpa.msky130_fd_pr__pfet_01v8_lvt[id]
let vsg_a = v(vdd) - v(xdut.pb)
let vsg_b = v(xdut.rsrc) - v(xdut.pb)
let v_rref = v(vdd) - v(xdut.rsrc)
let i_rref = @m.xdut.xrpb.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_rsk = v(xdut.su) - v(xdut.nb)
let vth_rsk = @m.xdut.xrsk.msky130_fd_pr__nfet_01v8_lvt[vth]
let id_rsk = @m.xdut.xrsk.msky130_fd_pr__nfet_01v8_lvt[id]
echo "iref = $&iref"
echo "vsg_a = $&vsg_a"
echo "vsg_b = $&vsg_b"
echo "v_rref = $&v_rref"
echo "i_rref = $&i_rref"
echo "vgs_rsk = $&vgs_rsk"
echo "vth_rsk = $&vth_rsk"
echo "id_rsk = $&id_rsk"
.endc
.end
