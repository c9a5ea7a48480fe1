* bridge_pga stand-in for the loop bench: three two-pole loops of known return ratio at the block's break points
* Each loop is the one of loop_two_pole.sp: a transconductance into R1||C1, a unity
* buffer, Ro out to the break, and Rin||C2 past it, which the transconductance
* senses. The parts past each break sit inside the instances that the bench moves.
* In the Rf and local loops each half's stage also drives the other half by gb,
* so their differential loop has ga - gb and their common-mode loop ga + gb.
* Every node sits at mid = vdd/2. Parameters are global, so that a later .param
* replaces them.
.param r1 = 100k
.param c1 = 1n
.param ro = 10k
.param rin = 40k
.param c2 = 200p
.param rf_ga = 1.5m
.param rf_gb = 0.5m
.param local_ga = 1.5m
.param local_gb = 0.5m
.param cmfb_gm = 50u
.param cmfb_c2 = 40p
.param nb_share = 0.3

* RIN||C2 SENSED INTO BOTH HALVES, pins in the order of a MOS
.subckt loop_stage own in ref other ga=1m gb=0 rload=40k cload=200p
rload in ref {rload}
cload in ref {cload}
gown own ref in ref {ga}
gother other ref in ref {gb}
.ends loop_stage

.subckt bridge_pga VDD VSS INP INN OUTP OUTN G2 G1 G0
emid mid VSS VDD VSS 0.5

* RF LOOPS, the stage past the break on xp and xn
r1p n1p mid {r1}
c1p n1p mid {c1}
e1p n2p mid n1p mid 1
rop n2p xp {ro}
XRFp1 mid mid mid mid loop_stage ga=0 gb=0
XRFp4 n1p xp mid n1n loop_stage ga={rf_ga} gb={rf_gb} rload={rin} cload={c2}
r1n n1n mid {r1}
c1n n1n mid {c1}
e1n n2n mid n1n mid 1
ron n2n xn {ro}
XRFn1 mid mid mid mid loop_stage ga=0 gb=0
XRFn4 n1n xn mid n1p loop_stage ga={rf_ga} gb={rf_gb} rload={rin} cload={c2}

* LOCAL LOOPS, the gates of M2 and M3 past the break on dp and dn, half of Rin||C2 each
r1dp m1p mid {r1}
c1dp m1p mid {c1}
e1dp m2p mid m1p mid 1
rodp m2p dp {ro}
XM2p m1p dp mid m1n loop_stage ga={local_ga} gb={local_gb} rload={2*rin} cload={c2/2}
XM3p1 m1p dp mid m1n loop_stage ga=0 gb=0 rload={2*rin} cload={c2/2}
r1dn m1n mid {r1}
c1dn m1n mid {c1}
e1dn m2n mid m1n mid 1
rodn m2n dn {ro}
XM2n m1n dn mid m1p loop_stage ga={local_ga} gb={local_gb} rload={2*rin} cload={c2/2}
XM3n1 m1n dn mid m1p loop_stage ga=0 gb=0 rload={2*rin} cload={c2/2}

* CMFB LOOP, the gates of MCp and MCn past the break on cmfb, half of each part
r1c k1 mid {r1}
c1c k1 mid {c1}
e1c k2 mid k1 mid 1
roc k2 cmfb {ro}
XMCp k1 cmfb mid k1 loop_stage ga={cmfb_gm/2} gb=0 rload={2*rin} cload={cmfb_c2/2}
XMCn k1 cmfb mid k1 loop_stage ga={cmfb_gm/2} gb=0 rload={2*rin} cload={cmfb_c2/2}

* LIVE CHECK NETS
eoutp OUTP VSS VDD VSS 0.5
eoutn OUTN VSS VDD VSS 0.5
ersrc rsrc VSS VDD VSS 0.9
enb nb VSS VDD VSS {nb_share}
cinp INP VSS 1p
cinn INN VSS 1p
cg2 G2 VSS 1p
cg1 G1 VSS 1p
cg0 G0 VSS 1p

* supply current
rdd VDD VSS 16.5k
.ends bridge_pga
