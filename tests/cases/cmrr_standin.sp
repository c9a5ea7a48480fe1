* bridge_pga stand-in of ideal elements, for the rejection bench's own arithmetic
* The coefficients are global so that a later .param in the deck can replace them.

* gains per volt on INP, INN and VDD
.param ap = 1
.param bp = -1
.param sp = 0.5
.param an = -1
.param bn = 1
.param sn = 0.5

* operating point
.param outp_shift = 0
.param outn_shift = 0
.param nb_volt = 0.5
.param rref_volt = 0.15
.param dp_volt = 0.45
.param dn_volt = 0.45
.param supply_ohm = 16.5k
.param input_ohm = 1e15

.subckt bridge_pga VDD VSS INP INN OUTP OUTN G2 G1 G0

* inner nets of the live check
exp xp VSS VDD VSS 0.45
exn xn VSS VDD VSS 0.55
bdp dp VSS v = {dp_volt}
bdn dn VSS v = {dn_volt}
bnb nb VSS v = {nb_volt}
brsrc rsrc VSS v = v(VDD,VSS) - {rref_volt}

* outputs about vdd/2
boutp OUTP VSS v = {vdd/2 + outp_shift} + {ap}*(v(INP,VSS) - {vdd/2}) + {bp}*(v(INN,VSS) - {vdd/2}) + {sp}*(v(VDD,VSS) - {vdd})
boutn OUTN VSS v = {vdd/2 + outn_shift} + {an}*(v(INP,VSS) - {vdd/2}) + {bn}*(v(INN,VSS) - {vdd/2}) + {sn}*(v(VDD,VSS) - {vdd})

* input current, none unless a test plants it
rinp INP VSS {input_ohm}

* supply current
rdd VDD VSS {supply_ohm}
.ends bridge_pga
