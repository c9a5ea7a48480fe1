* bridge_pga stand-in of ideal elements, for the trnoise bench's own arithmetic
* every coefficient global, so that a later .param replaces it
.param standin_gain = 16
.param pole_ohm = 100k
.param pole_farad = 0.795775p
.param rref_share = 0.1

.subckt bridge_pga VDD VSS INP INN OUTP OUTN G2 G1 G0

* differential gain into one pole at 2 MHz, the same at every code
* The pole's resistor is large, so that its own noise adds a fifth to the arms'
* power in .noise and a bench that took every source would read high.
eamp raw VSS INP INN {standin_gain}
rpole raw pole {pole_ohm}
cpole pole VSS {pole_farad}

* inner nets of the live check
exp xp VSS VDD VSS 0.45
exn xn VSS VDD VSS 0.55
edp dp VSS VDD VSS 0.3
edn dn VSS VDD VSS 0.3
enb nb VSS VDD VSS 0.3
ersrc rsrc VSS VDD VSS {1 - rref_share}

* outputs about vdd/2
emid mid VSS VDD VSS 0.5
eoutp OUTP mid pole VSS 0.5
eoutn mid OUTN pole VSS 0.5

* M1 of each side, for the bench's check that .noise solved the same point;
* each a diode of its own, apart from the signal
XM1p m1p m1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
im1p m1p VSS dc 5u
XM1n m1n m1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
im1n m1n VSS dc 5u

* supply current
rdd VDD VSS 16.5k
.ends bridge_pga
