* pair: systematic input offset of the extracted matched pairs in a balanced load
* Each pair's tail carries 2 x 10 uA and its body sits at ground (nfet) or vdd (pfet).
* Both drains are held at one level, each through its own ammeter. GB sits at vdd/2
* and GA at vdd/2 + v(dif). One DC sweep of v(dif) serves every pair, and each vos is
* the v(dif) at which its two drain currents are equal, in uV. A pair whose offset
* lies outside the sweep fails its measure, which voids the run.

vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vdiff dif 0 0

* Drains sit 0.3 V past the gates' level (up for nfets, down for pfets), which leaves
* every device at least 0.4 V over its vdsat at every corner.
vdn dn 0 {vdd/2 + 0.3}
vdp dp 0 {vdd/2 - 0.3}

* NFET_01V8_LVT_W1_L0P5_F8_INTERDIGITATED
xp1 da1 ga1 db1 gb1 s1 0 nfet_01v8_lvt_w1_l0p5_f8_interdigitated
vda1 da1 dn 0
vdb1 db1 dn 0
vgb1 gb1 cm 0
ega1 ga1 gb1 dif 0 1
bd1 d1 0 v = 1e6 * (i(vda1) - i(vdb1))
it1 s1 0 20u

* NFET_01V8_LVT_W1_L0P5_F8_INTERDIGITATED_ABUT
xp2 da2 ga2 db2 gb2 s2 da3 ga3 db3 gb3 s3 0 nfet_01v8_lvt_w1_l0p5_f8_interdigitated_abut
vda2 da2 dn 0
vdb2 db2 dn 0
vgb2 gb2 cm 0
ega2 ga2 gb2 dif 0 1
bd2 d2 0 v = 1e6 * (i(vda2) - i(vdb2))
it2 s2 0 20u
vda3 da3 dn 0
vdb3 db3 dn 0
vgb3 gb3 cm 0
ega3 ga3 gb3 dif 0 1
bd3 d3 0 v = 1e6 * (i(vda3) - i(vdb3))
it3 s3 0 20u

* NFET_01V8_LVT_W1_L0P5_F8_COMMON_CENTROID
xp4 da4 ga4 db4 gb4 s4 0 nfet_01v8_lvt_w1_l0p5_f8_common_centroid
vda4 da4 dn 0
vdb4 db4 dn 0
vgb4 gb4 cm 0
ega4 ga4 gb4 dif 0 1
bd4 d4 0 v = 1e6 * (i(vda4) - i(vdb4))
it4 s4 0 20u

* NFET_01V8_LVT_W1_L0P5_F8_COMMON_CENTROID_ABUT
xp5 da5 ga5 db5 gb5 s5 da6 ga6 db6 gb6 s6 0 nfet_01v8_lvt_w1_l0p5_f8_common_centroid_abut
vda5 da5 dn 0
vdb5 db5 dn 0
vgb5 gb5 cm 0
ega5 ga5 gb5 dif 0 1
bd5 d5 0 v = 1e6 * (i(vda5) - i(vdb5))
it5 s5 0 20u
vda6 da6 dn 0
vdb6 db6 dn 0
vgb6 gb6 cm 0
ega6 ga6 gb6 dif 0 1
bd6 d6 0 v = 1e6 * (i(vda6) - i(vdb6))
it6 s6 0 20u

* NFET_01V8_LVT_W10_L0P35_F40_INTERDIGITATED
xp7 da7 ga7 db7 gb7 s7 0 nfet_01v8_lvt_w10_l0p35_f40_interdigitated
vda7 da7 dn 0
vdb7 db7 dn 0
vgb7 gb7 cm 0
ega7 ga7 gb7 dif 0 1
bd7 d7 0 v = 1e6 * (i(vda7) - i(vdb7))
it7 s7 0 20u

* NFET_01V8_LVT_W10_L0P35_F40_INTERDIGITATED_ABUT
xp8 da8 ga8 db8 gb8 s8 da9 ga9 db9 gb9 s9 0 nfet_01v8_lvt_w10_l0p35_f40_interdigitated_abut
vda8 da8 dn 0
vdb8 db8 dn 0
vgb8 gb8 cm 0
ega8 ga8 gb8 dif 0 1
bd8 d8 0 v = 1e6 * (i(vda8) - i(vdb8))
it8 s8 0 20u
vda9 da9 dn 0
vdb9 db9 dn 0
vgb9 gb9 cm 0
ega9 ga9 gb9 dif 0 1
bd9 d9 0 v = 1e6 * (i(vda9) - i(vdb9))
it9 s9 0 20u

* NFET_01V8_LVT_W10_L0P35_F40_COMMON_CENTROID
xp10 da10 ga10 db10 gb10 s10 0 nfet_01v8_lvt_w10_l0p35_f40_common_centroid
vda10 da10 dn 0
vdb10 db10 dn 0
vgb10 gb10 cm 0
ega10 ga10 gb10 dif 0 1
bd10 d10 0 v = 1e6 * (i(vda10) - i(vdb10))
it10 s10 0 20u

* NFET_01V8_LVT_W10_L0P35_F40_COMMON_CENTROID_ABUT
xp11 da11 ga11 db11 gb11 s11 da12 ga12 db12 gb12 s12 0 nfet_01v8_lvt_w10_l0p35_f40_common_centroid_abut
vda11 da11 dn 0
vdb11 db11 dn 0
vgb11 gb11 cm 0
ega11 ga11 gb11 dif 0 1
bd11 d11 0 v = 1e6 * (i(vda11) - i(vdb11))
it11 s11 0 20u
vda12 da12 dn 0
vdb12 db12 dn 0
vgb12 gb12 cm 0
ega12 ga12 gb12 dif 0 1
bd12 d12 0 v = 1e6 * (i(vda12) - i(vdb12))
it12 s12 0 20u

* PFET_01V8_LVT_W1_L0P35_F8_INTERDIGITATED
xp13 da13 ga13 db13 gb13 s13 vdd pfet_01v8_lvt_w1_l0p35_f8_interdigitated
vda13 da13 dp 0
vdb13 db13 dp 0
vgb13 gb13 cm 0
ega13 ga13 gb13 dif 0 1
bd13 d13 0 v = 1e6 * (i(vda13) - i(vdb13))
it13 vdd s13 20u

* PFET_01V8_LVT_W1_L0P35_F8_INTERDIGITATED_ABUT
xp14 da14 ga14 db14 gb14 s14 da15 ga15 db15 gb15 s15 vdd pfet_01v8_lvt_w1_l0p35_f8_interdigitated_abut
vda14 da14 dp 0
vdb14 db14 dp 0
vgb14 gb14 cm 0
ega14 ga14 gb14 dif 0 1
bd14 d14 0 v = 1e6 * (i(vda14) - i(vdb14))
it14 vdd s14 20u
vda15 da15 dp 0
vdb15 db15 dp 0
vgb15 gb15 cm 0
ega15 ga15 gb15 dif 0 1
bd15 d15 0 v = 1e6 * (i(vda15) - i(vdb15))
it15 vdd s15 20u

* PFET_01V8_LVT_W1_L0P35_F8_COMMON_CENTROID
xp16 da16 ga16 db16 gb16 s16 vdd pfet_01v8_lvt_w1_l0p35_f8_common_centroid
vda16 da16 dp 0
vdb16 db16 dp 0
vgb16 gb16 cm 0
ega16 ga16 gb16 dif 0 1
bd16 d16 0 v = 1e6 * (i(vda16) - i(vdb16))
it16 vdd s16 20u

* PFET_01V8_LVT_W1_L0P35_F8_COMMON_CENTROID_ABUT
xp17 da17 ga17 db17 gb17 s17 da18 ga18 db18 gb18 s18 vdd pfet_01v8_lvt_w1_l0p35_f8_common_centroid_abut
vda17 da17 dp 0
vdb17 db17 dp 0
vgb17 gb17 cm 0
ega17 ga17 gb17 dif 0 1
bd17 d17 0 v = 1e6 * (i(vda17) - i(vdb17))
it17 vdd s17 20u
vda18 da18 dp 0
vdb18 db18 dp 0
vgb18 gb18 cm 0
ega18 ga18 gb18 dif 0 1
bd18 d18 0 v = 1e6 * (i(vda18) - i(vdb18))
it18 vdd s18 20u

* PFET_01V8_LVT_W10_L0P35_F40_INTERDIGITATED
xp19 da19 ga19 db19 gb19 s19 vdd pfet_01v8_lvt_w10_l0p35_f40_interdigitated
vda19 da19 dp 0
vdb19 db19 dp 0
vgb19 gb19 cm 0
ega19 ga19 gb19 dif 0 1
bd19 d19 0 v = 1e6 * (i(vda19) - i(vdb19))
it19 vdd s19 20u

* PFET_01V8_LVT_W10_L0P35_F40_INTERDIGITATED_ABUT
xp20 da20 ga20 db20 gb20 s20 da21 ga21 db21 gb21 s21 vdd pfet_01v8_lvt_w10_l0p35_f40_interdigitated_abut
vda20 da20 dp 0
vdb20 db20 dp 0
vgb20 gb20 cm 0
ega20 ga20 gb20 dif 0 1
bd20 d20 0 v = 1e6 * (i(vda20) - i(vdb20))
it20 vdd s20 20u
vda21 da21 dp 0
vdb21 db21 dp 0
vgb21 gb21 cm 0
ega21 ga21 gb21 dif 0 1
bd21 d21 0 v = 1e6 * (i(vda21) - i(vdb21))
it21 vdd s21 20u

* PFET_01V8_LVT_W10_L0P35_F40_COMMON_CENTROID
xp22 da22 ga22 db22 gb22 s22 vdd pfet_01v8_lvt_w10_l0p35_f40_common_centroid
vda22 da22 dp 0
vdb22 db22 dp 0
vgb22 gb22 cm 0
ega22 ga22 gb22 dif 0 1
bd22 d22 0 v = 1e6 * (i(vda22) - i(vdb22))
it22 vdd s22 20u

* PFET_01V8_LVT_W10_L0P35_F40_COMMON_CENTROID_ABUT
xp23 da23 ga23 db23 gb23 s23 da24 ga24 db24 gb24 s24 vdd pfet_01v8_lvt_w10_l0p35_f40_common_centroid_abut
vda23 da23 dp 0
vdb23 db23 dp 0
vgb23 gb23 cm 0
ega23 ga23 gb23 dif 0 1
bd23 d23 0 v = 1e6 * (i(vda23) - i(vdb23))
it23 vdd s23 20u
vda24 da24 dp 0
vdb24 db24 dp 0
vgb24 gb24 cm 0
ega24 ga24 gb24 dif 0 1
bd24 d24 0 v = 1e6 * (i(vda24) - i(vdb24))
it24 vdd s24 20u

* NFET_01V8_LVT_W1_L0P5_F8_INTERDIGITATED_PTAP
xp25 da25 ga25 db25 gb25 s25 0 nfet_01v8_lvt_w1_l0p5_f8_interdigitated_ptap
vda25 da25 dn 0
vdb25 db25 dn 0
vgb25 gb25 cm 0
ega25 ga25 gb25 dif 0 1
bd25 d25 0 v = 1e6 * (i(vda25) - i(vdb25))
it25 s25 0 20u

* NFET_01V8_LVT_W1_L0P5_F8_INTERDIGITATED_PTAP_ABUT
xp26 da26 ga26 db26 gb26 s26 da27 ga27 db27 gb27 s27 0 nfet_01v8_lvt_w1_l0p5_f8_interdigitated_ptap_abut
vda26 da26 dn 0
vdb26 db26 dn 0
vgb26 gb26 cm 0
ega26 ga26 gb26 dif 0 1
bd26 d26 0 v = 1e6 * (i(vda26) - i(vdb26))
it26 s26 0 20u
vda27 da27 dn 0
vdb27 db27 dn 0
vgb27 gb27 cm 0
ega27 ga27 gb27 dif 0 1
bd27 d27 0 v = 1e6 * (i(vda27) - i(vdb27))
it27 s27 0 20u

* NFET_01V8_LVT_W10_L0P35_F40_COMMON_CENTROID_PTAP
xp28 da28 ga28 db28 gb28 s28 0 nfet_01v8_lvt_w10_l0p35_f40_common_centroid_ptap
vda28 da28 dn 0
vdb28 db28 dn 0
vgb28 gb28 cm 0
ega28 ga28 gb28 dif 0 1
bd28 d28 0 v = 1e6 * (i(vda28) - i(vdb28))
it28 s28 0 20u

* NFET_01V8_LVT_W10_L0P35_F40_COMMON_CENTROID_PTAP_ABUT
xp29 da29 ga29 db29 gb29 s29 da30 ga30 db30 gb30 s30 0 nfet_01v8_lvt_w10_l0p35_f40_common_centroid_ptap_abut
vda29 da29 dn 0
vdb29 db29 dn 0
vgb29 gb29 cm 0
ega29 ga29 gb29 dif 0 1
bd29 d29 0 v = 1e6 * (i(vda29) - i(vdb29))
it29 s29 0 20u
vda30 da30 dn 0
vdb30 db30 dn 0
vgb30 gb30 cm 0
ega30 ga30 gb30 dif 0 1
bd30 d30 0 v = 1e6 * (i(vda30) - i(vdb30))
it30 s30 0 20u

* PFET_01V8_LVT_W1_L0P35_F8_INTERDIGITATED_NWELL
xp31 da31 ga31 db31 gb31 s31 vdd pfet_01v8_lvt_w1_l0p35_f8_interdigitated_nwell
vda31 da31 dp 0
vdb31 db31 dp 0
vgb31 gb31 cm 0
ega31 ga31 gb31 dif 0 1
bd31 d31 0 v = 1e6 * (i(vda31) - i(vdb31))
it31 vdd s31 20u

* PFET_01V8_LVT_W1_L0P35_F8_INTERDIGITATED_NWELL_ABUT
xp32 da32 ga32 db32 gb32 s32 da33 ga33 db33 gb33 s33 vdd pfet_01v8_lvt_w1_l0p35_f8_interdigitated_nwell_abut
vda32 da32 dp 0
vdb32 db32 dp 0
vgb32 gb32 cm 0
ega32 ga32 gb32 dif 0 1
bd32 d32 0 v = 1e6 * (i(vda32) - i(vdb32))
it32 vdd s32 20u
vda33 da33 dp 0
vdb33 db33 dp 0
vgb33 gb33 cm 0
ega33 ga33 gb33 dif 0 1
bd33 d33 0 v = 1e6 * (i(vda33) - i(vdb33))
it33 vdd s33 20u

.control
set num_threads=1
set numdgt=9
dc vdiff -1m 1m 100u
meas dc vos1 find v(dif) when v(d1)=0
meas dc vos2 find v(dif) when v(d2)=0
meas dc vos3 find v(dif) when v(d3)=0
meas dc vos4 find v(dif) when v(d4)=0
meas dc vos5 find v(dif) when v(d5)=0
meas dc vos6 find v(dif) when v(d6)=0
meas dc vos7 find v(dif) when v(d7)=0
meas dc vos8 find v(dif) when v(d8)=0
meas dc vos9 find v(dif) when v(d9)=0
meas dc vos10 find v(dif) when v(d10)=0
meas dc vos11 find v(dif) when v(d11)=0
meas dc vos12 find v(dif) when v(d12)=0
meas dc vos13 find v(dif) when v(d13)=0
meas dc vos14 find v(dif) when v(d14)=0
meas dc vos15 find v(dif) when v(d15)=0
meas dc vos16 find v(dif) when v(d16)=0
meas dc vos17 find v(dif) when v(d17)=0
meas dc vos18 find v(dif) when v(d18)=0
meas dc vos19 find v(dif) when v(d19)=0
meas dc vos20 find v(dif) when v(d20)=0
meas dc vos21 find v(dif) when v(d21)=0
meas dc vos22 find v(dif) when v(d22)=0
meas dc vos23 find v(dif) when v(d23)=0
meas dc vos24 find v(dif) when v(d24)=0
meas dc vos25 find v(dif) when v(d25)=0
meas dc vos26 find v(dif) when v(d26)=0
meas dc vos27 find v(dif) when v(d27)=0
meas dc vos28 find v(dif) when v(d28)=0
meas dc vos29 find v(dif) when v(d29)=0
meas dc vos30 find v(dif) when v(d30)=0
meas dc vos31 find v(dif) when v(d31)=0
meas dc vos32 find v(dif) when v(d32)=0
meas dc vos33 find v(dif) when v(d33)=0
let vos_id_uv = 1e6 * vos1
print vos_id_uv
let vos_id_uv = 1e6 * vos2
print vos_id_uv
let vos_id_uv = 1e6 * vos3
print vos_id_uv
let vos_cc_uv = 1e6 * vos4
print vos_cc_uv
let vos_cc_uv = 1e6 * vos5
print vos_cc_uv
let vos_cc_uv = 1e6 * vos6
print vos_cc_uv
let vos_id_uv = 1e6 * vos7
print vos_id_uv
let vos_id_uv = 1e6 * vos8
print vos_id_uv
let vos_id_uv = 1e6 * vos9
print vos_id_uv
let vos_cc_uv = 1e6 * vos10
print vos_cc_uv
let vos_cc_uv = 1e6 * vos11
print vos_cc_uv
let vos_cc_uv = 1e6 * vos12
print vos_cc_uv
let vos_id_uv = 1e6 * vos13
print vos_id_uv
let vos_id_uv = 1e6 * vos14
print vos_id_uv
let vos_id_uv = 1e6 * vos15
print vos_id_uv
let vos_cc_uv = 1e6 * vos16
print vos_cc_uv
let vos_cc_uv = 1e6 * vos17
print vos_cc_uv
let vos_cc_uv = 1e6 * vos18
print vos_cc_uv
let vos_id_uv = 1e6 * vos19
print vos_id_uv
let vos_id_uv = 1e6 * vos20
print vos_id_uv
let vos_id_uv = 1e6 * vos21
print vos_id_uv
let vos_cc_uv = 1e6 * vos22
print vos_cc_uv
let vos_cc_uv = 1e6 * vos23
print vos_cc_uv
let vos_cc_uv = 1e6 * vos24
print vos_cc_uv
let vos_id_uv = 1e6 * vos25
print vos_id_uv
let vos_id_uv = 1e6 * vos26
print vos_id_uv
let vos_id_uv = 1e6 * vos27
print vos_id_uv
let vos_cc_uv = 1e6 * vos28
print vos_cc_uv
let vos_cc_uv = 1e6 * vos29
print vos_cc_uv
let vos_cc_uv = 1e6 * vos30
print vos_cc_uv
let vos_id_uv = 1e6 * vos31
print vos_id_uv
let vos_id_uv = 1e6 * vos32
print vos_id_uv
let vos_id_uv = 1e6 * vos33
print vos_id_uv
.endc
.end
