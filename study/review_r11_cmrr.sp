* review case R11: CMRR of an ideal cell at 250 nS conductance mismatch at X, in both switching schemes
* Ideal elements only. Each X follows its input exactly (the flipped follower at
* infinite loop gain); the current the follower delivers into X returns to O
* alpha times (M2 to M3); Rf runs from O back to X; Rs joins the X nodes; the
* CMFB takes its reference from X's common mode. One copy per code is driven
* differentially and one in common mode, so cmrr_db is their gain ratio.
* Scheme rs: Rf fixed at 75 kOhm, Rs switched. Scheme rf: Rs fixed at 8 kOhm, Rf switched.

.param alpha = 4
.param gmis = 250n
.param gcm = 1m

.subckt halfcell in x o rfv=1
ein xi 0 in 0 1
vsense xi x 0
fret 0 o vsense {alpha}
rf o x {rfv}
.ends halfcell

.subckt cell inp inn op on rs=1 rfv=1 gx=1e-15
xp inp xp op halfcell rfv={rfv}
xn inn xn on halfcell rfv={rfv}
rs xp xn {rs}
rmis xp 0 {1/gx}
bcm cm 0 v = (v(op) + v(on)) / 2 - (v(xp) + v(xn)) / 2
gp op 0 cm 0 {gcm}
gn on 0 cm 0 {gcm}
.ends cell

* CODES 1 TO 4: 2 (Rf/Rs) alpha/(1 + alpha) = 1, 3, 7, 15
vdp dp 0 0.5
vdn dn 0 -0.5
vc c 0 1
xdrs1 dp dn odrs1p odrs1n cell rs=120k rfv=75k gx={gmis}
xcrs1 c c ocrs1p ocrs1n cell rs=120k rfv=75k gx={gmis}
xdrf1 dp dn odrf1p odrf1n cell rs=8k rfv=5k gx={gmis}
xcrf1 c c ocrf1p ocrf1n cell rs=8k rfv=5k gx={gmis}
xdrs2 dp dn odrs2p odrs2n cell rs=40k rfv=75k gx={gmis}
xcrs2 c c ocrs2p ocrs2n cell rs=40k rfv=75k gx={gmis}
xdrf2 dp dn odrf2p odrf2n cell rs=8k rfv=15k gx={gmis}
xcrf2 c c ocrf2p ocrf2n cell rs=8k rfv=15k gx={gmis}
xdrs3 dp dn odrs3p odrs3n cell rs={120k/7} rfv=75k gx={gmis}
xcrs3 c c ocrs3p ocrs3n cell rs={120k/7} rfv=75k gx={gmis}
xdrf3 dp dn odrf3p odrf3n cell rs=8k rfv=35k gx={gmis}
xcrf3 c c ocrf3p ocrf3n cell rs=8k rfv=35k gx={gmis}
xdrs4 dp dn odrs4p odrs4n cell rs=8k rfv=75k gx={gmis}
xcrs4 c c ocrs4p ocrs4n cell rs=8k rfv=75k gx={gmis}
xdrf4 dp dn odrf4p odrf4n cell rs=8k rfv=75k gx={gmis}
xcrf4 c c ocrf4p ocrf4n cell rs=8k rfv=75k gx={gmis}

.control
set num_threads=1
op
let cmrr_db_rs_1 = 20 * log10(abs((v(odrs1p) - v(odrs1n)) / (v(ocrs1p) - v(ocrs1n))))
let gain_rs_1 = v(odrs1p) - v(odrs1n)
let cm_to_dm_mv_rs_1 = 1000 * (v(ocrs1p) - v(ocrs1n))
let cmrr_db_rs_2 = 20 * log10(abs((v(odrs2p) - v(odrs2n)) / (v(ocrs2p) - v(ocrs2n))))
let gain_rs_2 = v(odrs2p) - v(odrs2n)
let cm_to_dm_mv_rs_2 = 1000 * (v(ocrs2p) - v(ocrs2n))
let cmrr_db_rs_3 = 20 * log10(abs((v(odrs3p) - v(odrs3n)) / (v(ocrs3p) - v(ocrs3n))))
let gain_rs_3 = v(odrs3p) - v(odrs3n)
let cm_to_dm_mv_rs_3 = 1000 * (v(ocrs3p) - v(ocrs3n))
let cmrr_db_rs_4 = 20 * log10(abs((v(odrs4p) - v(odrs4n)) / (v(ocrs4p) - v(ocrs4n))))
let gain_rs_4 = v(odrs4p) - v(odrs4n)
let cm_to_dm_mv_rs_4 = 1000 * (v(ocrs4p) - v(ocrs4n))
let cmrr_db_rf_1 = 20 * log10(abs((v(odrf1p) - v(odrf1n)) / (v(ocrf1p) - v(ocrf1n))))
let gain_rf_1 = v(odrf1p) - v(odrf1n)
let cm_to_dm_mv_rf_1 = 1000 * (v(ocrf1p) - v(ocrf1n))
let cmrr_db_rf_2 = 20 * log10(abs((v(odrf2p) - v(odrf2n)) / (v(ocrf2p) - v(ocrf2n))))
let gain_rf_2 = v(odrf2p) - v(odrf2n)
let cm_to_dm_mv_rf_2 = 1000 * (v(ocrf2p) - v(ocrf2n))
let cmrr_db_rf_3 = 20 * log10(abs((v(odrf3p) - v(odrf3n)) / (v(ocrf3p) - v(ocrf3n))))
let gain_rf_3 = v(odrf3p) - v(odrf3n)
let cm_to_dm_mv_rf_3 = 1000 * (v(ocrf3p) - v(ocrf3n))
let cmrr_db_rf_4 = 20 * log10(abs((v(odrf4p) - v(odrf4n)) / (v(ocrf4p) - v(ocrf4n))))
let gain_rf_4 = v(odrf4p) - v(odrf4n)
let cm_to_dm_mv_rf_4 = 1000 * (v(ocrf4p) - v(ocrf4n))
print gain_rs_1 cm_to_dm_mv_rs_1 cmrr_db_rs_1
print gain_rs_2 cm_to_dm_mv_rs_2 cmrr_db_rs_2
print gain_rs_3 cm_to_dm_mv_rs_3 cmrr_db_rs_3
print gain_rs_4 cm_to_dm_mv_rs_4 cmrr_db_rs_4
print gain_rf_1 cm_to_dm_mv_rf_1 cmrr_db_rf_1
print gain_rf_2 cm_to_dm_mv_rf_2 cmrr_db_rf_2
print gain_rf_3 cm_to_dm_mv_rf_3 cmrr_db_rf_3
print gain_rf_4 cm_to_dm_mv_rf_4 cmrr_db_rf_4
.endc
.end
