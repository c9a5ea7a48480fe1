* bridge_pga stand-in for the noise bench: two known resistors into a known differential gain
* Global, so that a later .param replaces them. No current flows in rnp or rnn,
* so the input-referred density is sqrt(4kT(rnp + rnn)) at every frequency.
.param rnp = 10k
.param rnn = 30k
.param gain = 16
.param fpole = 20k
.param nb_share = 0.3

.subckt bridge_pga VDD VSS INP INN OUTP OUTN G2 G1 G0

* input resistors
rnp INP a {rnp}
rnn INN b {rnn}

* differential gain into one pole, of noiseless controlled sources
eamp raw VSS a b {gain}
gin VSS pole raw VSS 1e-4
gload pole VSS pole VSS 1e-4
cpole pole VSS {1e-4/(6.283185307*fpole)}

* outputs about vdd/2
emid mid VSS VDD VSS 0.5
eoutp OUTP mid pole VSS 0.5
eoutn mid OUTN pole VSS 0.5

* inner nets of the live check
exp xp VSS VDD VSS 0.45
exn xn VSS VDD VSS 0.55
edp dp VSS VDD VSS 0.3
edn dn VSS VDD VSS 0.3
ersrc rsrc VSS VDD VSS 0.9
enb nb VSS VDD VSS {nb_share}

* M1 of each side, for the bench's check that .noise solved the same point;
* each a diode of its own, apart from the signal
XM1p m1p m1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
im1p m1p VSS dc 5u
XM1n m1n m1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
im1n m1n VSS dc 5u

* supply current
rdd VDD VSS 16.5k
.ends bridge_pga
