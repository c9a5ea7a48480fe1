* bridge_pga at its operating point: supply current, reference current, X and O, and the saturation margin of every current source and cascode
* The runner puts the kit's .lib, .temp, .param vdd and the .include of the block's
* netlist (as written, or its bracket copy) after the title line, and .param gain_code
* before .end.
.param gain_code = 0
.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}

* the operating point comes from a ramped transient (optran), as in benches/gain.sp
* but 60 us long, since the block takes up to 36 us to start (startup bench):
* Newton can settle where the res_xhigh_po bodies' voltage coefficient puts the
* outputs a volt below ground
.options method=gear

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 {vdd}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vg2 g2 0 {b2*vdd}
vg1 g1 0 {b1*vdd}
vg0 g0 0 {b0*vdd}
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
optran 0 0 0 200n 60u 10u
op

* every node of the solution, for the runner's range check
set filetype=ascii
write bracket_op.raw

let idd = -i(vsup)*1e6
let iref = @m.xdut.xrpa.msky130_fd_pr__pfet_01v8_lvt[id]
let x = v(xdut.xp)
let headroom_x = v(vdd) - v(xdut.xp)
let o = v(outp)
let supply = v(vdd)
let pins = v(g2)*4 + v(g1)*2 + v(g0)
echo "idd = $&idd"
echo "iref = $&iref"
echo "x = $&x"
echo "headroom_x = $&headroom_x"
echo "o = $&o"
echo "supply = $&supply"
echo "pins = $&pins"
let vds_mxp = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "vds_mxp = $&vds_mxp"

* SATURATION MARGINS
* VDS - VDSsat, and |VDS| - |VDSsat| for the pfets
let m = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mxp = $&m"
let m = abs(@m.xdut.xmxn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmxn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mxn = $&m"
let m = @m.xdut.xmdp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmdp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_mdp = $&m"
let m = @m.xdut.xmdn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmdn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_mdn = $&m"
let m = @m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_m2p = $&m"
let m = @m.xdut.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_m2n = $&m"
let m = @m.xdut.xm3p1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm3p1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_m3p1 = $&m"
let m = @m.xdut.xm3n1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm3n1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_m3n1 = $&m"
let m = @m.xdut.xm4p1.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xm4p1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
echo "margin_m4p1 = $&m"
let m = @m.xdut.xm4n1.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xm4n1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
echo "margin_m4n1 = $&m"
let m = abs(@m.xdut.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mlp = $&m"
let m = abs(@m.xdut.xmln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mln = $&m"
let m = abs(@m.xdut.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mcp = $&m"
let m = abs(@m.xdut.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mcn = $&m"
let m = abs(@m.xdut.xmclp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmclp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mclp = $&m"
let m = abs(@m.xdut.xmcln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcln.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mcln = $&m"
let m = @m.xdut.xca1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xca1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_ca1 = $&m"
let m = @m.xdut.xca2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xca2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_ca2 = $&m"
let m = @m.xdut.xcb1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_cb1 = $&m"
let m = @m.xdut.xcb2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_cb2 = $&m"
let m = @m.xdut.xcta.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcta.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_cta = $&m"
let m = @m.xdut.xctb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xctb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_ctb = $&m"
let m = abs(@m.xdut.xcn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_cn1 = $&m"
let m = abs(@m.xdut.xcn2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcn2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_cn2 = $&m"
let m = @m.xdut.xcf.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xcf.msky130_fd_pr__nfet_03v3_nvt[vdsat]
echo "margin_cf = $&m"
let m = @m.xdut.xcs.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcs.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_cs = $&m"
let m = @m.xdut.xbn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_bn1 = $&m"
let m = @m.xdut.xbn2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_bn2 = $&m"
let m = @m.xdut.xbn4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbn4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin_bn4 = $&m"
.endc
.end
