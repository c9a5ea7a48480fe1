* bridge_pga stand-in of ideal elements, for the gain bench's own arithmetic
* the reference gate's share of VDD and the reference's drop across RREF, global
* so that a later .param replaces them
.param nb_share = 0.3
.param rref_share = 0.1
* nb_latch = 1 gives the reference gate a second state at 0 V, which a kick of
* `kick` from VDD leaves during a supply ramp
.param nb_latch = 0
.param kick = 2p

.subckt bridge_pga VDD VSS INP INN OUTP OUTN G2 G1 G0

* gain code from the pins
bcode code VSS v = (v(G2,VSS) > v(VDD,VSS)/2 ? 4 : 0) + (v(G1,VSS) > v(VDD,VSS)/2 ? 2 : 0) + (v(G0,VSS) > v(VDD,VSS)/2 ? 1 : 0)

* gain per code
* Each code sits off its step (0, 6, 12, 18, 24 dB, then 24 dB) by its own amount in
* dB: -0.2, +0.1, -0.3, +0.5, -0.1, +0.2, +0.3, +0.4.
bgain gain VSS v = pow(10, (v(code) < 0.5 ? -0.2 : v(code) < 1.5 ? 6.1 : v(code) < 2.5 ? 11.7 : v(code) < 3.5 ? 18.5 : v(code) < 4.5 ? 23.9 : v(code) < 5.5 ? 24.2 : v(code) < 6.5 ? 24.3 : 24.4) / 20)

* differential gain into one pole
bamp raw VSS v = v(gain) * v(INP,INN)
rpole raw pole 10k
cpole pole VSS 6.3662p

* inner nets of the live check
exp xp VSS VDD VSS 0.45
exn xn VSS VDD VSS 0.55
edp dp VSS VDD VSS 0.3
edn dn VSS VDD VSS 0.3
ersrc rsrc VSS VDD VSS {1 - rref_share}

* reference gate: nb_share of VDD through 1 MOhm, or a latch with its states at
* 0 V and nb_share of VDD, its edge at 0.2 of VDD; 1 pF to VSS, so that only the
* kick moves it with VDD
rnb nb VSS 1e6
cnb nb VSS 1p
ckick VDD nb {nb_latch*kick + 1f}
bnb VSS nb i = {nb_share}*v(VDD,VSS)/1e6*({nb_latch} > 0.5 ? 0.5*(1 + tanh((v(nb,VSS) - 0.2*v(VDD,VSS))/(0.01*v(VDD,VSS) + 1e-6))) : 1)

* outputs about vdd/2
emid mid VSS VDD VSS 0.5
eoutp OUTP mid pole VSS 0.5
eoutn mid OUTN pole VSS 0.5

* supply current
rdd VDD VSS 16.5k
.ends bridge_pga
