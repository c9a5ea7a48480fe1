* bridge_pga stand-in of ideal elements for the startup bench: outputs and supply current that settle with known time constants
* Every coefficient is global, so that a later .param replaces it. Each source
* written `dc 0 pwl(...)` is 0 at the .op and its pwl value in the transient.
.param outp_share = 0.55
.param outn_share = 0.45
.param tau_p = 2u
.param tau_n = 1u
.param offp = 0
.param offn = 0
.param ioff = 0
.param gi = 0
.param tau_i = 5u
.param nb_share = 0.3
* nb_latch = 1 gives the reference gate a second state at 0 V, and the outputs
* follow VDD only while nb is in its live state; `kick` from VDD leaves the dead
* state during a ramp, and `hold` holds nb live at the .op only
.param nb_latch = 0
.param kick = 2p
.param hold = 0

.subckt bridge_pga VDD VSS INP INN OUTP OUTN G2 G1 G0

* inner nets of the live check
exp xp VSS VDD VSS 0.45
exn xn VSS VDD VSS 0.55
edp dp VSS VDD VSS 0.3
edn dn VSS VDD VSS 0.3
ersrc rsrc VSS VDD VSS 0.9

* reference gate
rnb nb VSS 1e6
cnb nb VSS 1p
ckick VDD nb {nb_latch*kick + 1f}
bnb VSS nb i = {nb_share}*v(VDD,VSS)/1e6*({nb_latch} > 0.5 ? 0.5*(1 + tanh((v(nb,VSS) - 0.2*v(VDD,VSS))/(0.01*v(VDD,VSS) + 1e-6))) : 1)
ihold VSS nb dc {hold} pwl(0 0 1 0)
bon on VSS v = ({nb_latch} > 0.5 ? 0.5*(1 + tanh((v(nb,VSS) - 0.2*v(VDD,VSS))/(0.01*v(VDD,VSS) + 1e-6))) : 1)

* outputs: a share of VDD through one RC each, and an offset in the transient
blp lp VSS v = {outp_share}*v(VDD,VSS)*v(on,VSS)
rp lp pp {tau_p/1n}
cp pp VSS 1n
eoutp OUTP shiftp pp VSS 1
vshiftp shiftp VSS dc 0 pwl(0 {offp} 1 {offp})
bln ln VSS v = {outn_share}*v(VDD,VSS)*v(on,VSS)
rn ln pn {tau_n/1n}
cn pn VSS 1n
eoutn OUTN shiftn pn VSS 1
vshiftn shiftn VSS dc 0 pwl(0 {offn} 1 {offn})

* supply current: 16.5 kOhm, and in the transient an offset and gi times
* the lag of VDD behind a copy of it through tau_i
rdd VDD VSS 16.5k
idd_off VDD VSS dc 0 pwl(0 {ioff} 1 {ioff})
ecopy copy VSS VDD VSS 1
rq copy q {tau_i/1n}
cq q VSS 1n
blag VDD VSS i = {gi}*v(VDD,q)
.ends bridge_pga
