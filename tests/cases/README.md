# tests/cases: the project's own test inputs

| file | what it holds | where its numbers come from |
|---|---|---|
| nfet_01v8_lvt_w1_l0p15_f2.spice | the subcircuit the description `nfet_01v8_lvt`, W 1 um a finger, L 0.15 um, 2 fingers must write | written out here: W total 2 um; three 0.29 um strips S D S, so as = 2 x 0.29 x 1 = 0.58 um2, ad = 0.29 um2, ps = 2 x 2 x (1 + 0.29) = 5.16 um, pd = 2.58 um |
| res_xhigh_po_w1p41_l8.spice | the subcircuit of the segment `res_xhigh_po`, W 1.41 um, L 8 um | written out here: one kit device, w and l as drawn, the body on B |
| res_xhigh_po_w0p69_l2_array_t1_3_d1.spice | the subcircuit of the unit resistor array of 0.69 x 2 um units, taps 1 and 3, one dummy at each row end | written out here: three units in series from T0, through T1 and an inner node N2 to T3, each with its body on B, then the two dummies with every terminal on B |
| cap_mim_m3_1_w10_l5.spice | the subcircuit of the capacitor `cap_mim_m3_1`, W 10 um, L 5 um | written out here: one kit device, the top plate first |
| lef_two_metals.lef | the LEF the writer must give for a cell drawn in the test: boundary 2 x 1 um, an L of met1 with pin A on its left end, a met2 box that is pin Z whole, and an li box | written out here: met1 less the pin is two rectangles, (0.4, 0.1)-(1.8, 0.3) and (1.6, 0.3)-(1.8, 0.5); met2 leaves nothing to obstruct; li is obstruction whole |
| nfet_01v8_lvt_w1_l0p5_nvt_w1_l0p7_mirror_1_2.spice | the subcircuit of the cascode mirror of 1 um fingers, L 0.5 um (mirror) and 0.7 um (cascode), ratio 1:2 | written out here: rows B A B; each unit is 2 fingers, w = 2 um, with its drain strip and half of each source strip, so ad = as = 0.29 um2 and pd = ps = 2 x (1 + 0.29) = 2.58 um, and a branch of n units is one line with m = n; the mirror row's 6 dummies hold 2.5 + 2.5 + 1 + 1 = 7 strips (2.03 um2, 18.06 um), the two OUT islands' 8 dummies 10 strips (2.9 um2, 25.8 um), the IN island's 4 dummies 5 strips (1.45 um2, 12.9 um) |
| loop_two_pole.sp | a two-pole loop of ideal elements with one Tian probe: gm = 1 mS into R1 = 100 kOhm, C1 = 1 nF, a unity buffer, Ro = 10 kOhm to the break, Rin = 40 kOhm, C2 = 200 pF beyond it; two AC runs, one line a frequency | worked by hand in the probe tests: T0 = gm R1 Rin/(Ro + Rin) = 80, poles 1591.5 Hz and 99.47 kHz (C2 against Ro parallel Rin), crossover 92.995 kHz, phase margin 47.91 deg |
| loop_two_pole_load_side.sp | the same loop with the probe injecting on the Rin side | the same T as loop_two_pole |
| loop_below_unity.sp | the same loop with gm = 10 uS | T0 = 0.8, no crossover |
| loop_alpha4.sp | the same loop with gm = 50 uS and C2 = 40 pF | T0 = 4, poles 1591.5 Hz and 497.4 kHz, crossover 6.164 kHz, phase margin 103.77 deg |
| loop_differential.sp | the two-pole loop as two halves around a differential transconductor (gm/2 of yp - yn per half), one probe a half, driven in antiphase | the half circuit is loop_two_pole, so the same T; the common mode has no loop gain |
| lut_direct.sp | direct .op of each device kind of the device tables (pfet_01v8_lvt L 0.35 um, nfet_01v8_lvt L 2 um, nfet_03v3_nvt L 0.5 um) at forced drain currents, 4 points a kind: 3, 2, 5 and 2 fingers at \|VDS\| 0.3, 0.45, 0.8 and 0.22 V, \|VSB\| 0.2 V at the third; then three devices at fixed gate voltages with their drain current noise at 10 Hz to 1 MHz | chosen here off the tables' grid: the widths, currents, VDS and VSB fall between the tables' points; the test sets the finger width wf to 4 or 2 um |
| gain_standin.sp | a `bridge_pga` of ideal elements for the gain bench: the code from G2..G0 (a pin above vdd/2 is high), a differential gain of -0.2, 6.1, 11.7, 18.5, 23.9, 24.2, 24.3 and 24.4 dB at codes 0 to 7 into one pole of 10 kOhm and 6.3662 pF, outputs about vdd/2 from ideal sources, the inner nets of the bench's live check: xp, xn, dp and dn at 0.45, 0.55, 0.3 and 0.3 of VDD, rsrc at 1 - rref_share of VDD (0.1, so 0.15 V across RREF at 1.5 V), and nb from a current of nb_share (0.3) of VDD per MOhm into 1 MOhm and 1 pF; with nb_latch = 1 that current is switched by nb itself (a tanh edge at 0.2 of VDD, 0.01 of VDD wide), so nb has a second, dead state at 0 V, and `kick` (2 pF) from VDD to nb moves it out of that state during a supply ramp; 16.5 kOhm from VDD to VSS; every coefficient a global `.param` | chosen here: each code sits off its step by its own amount (+0.5 dB at code 3, +0.3 dB against 24 dB at code 6); the pole is at 1/(2 pi R C) = 2.49999 MHz and the bench's 3 dB edge at 2.49406 MHz; at 1.5 V the supply current is 90.909 uA; the latch's live state is 0.3 x 1.5 = 0.45 V, and a 2 pF kick over a 10 us ramp of 1.5 V gives 0.3 uA, 0.3 V across 1 MOhm, above the edge from the first microsecond (a 1 fF kick, 0.15 nA, stays under it) |
| cmrr_standin.sp | a `bridge_pga` of ideal elements for the rejection bench: OUTP = vdd/2 + outp_shift + ap (INP - vdd/2) + bp (INN - vdd/2) + sp (VDD - vdd), OUTN likewise with outn_shift, an, bn and sn; inner nets xp and xn at 0.45 and 0.55 of VDD, nb at nb_volt, rsrc at VDD less rref_volt (0.15 V), dp and dn (M2's gates) at dp_volt and dn_volt, input_ohm from INP to VSS (1e15 Ohm unless a test plants an input current), and supply_ohm from VDD to VSS; every coefficient is a global `.param` that a later `.param` replaces | chosen here: ap = bn = 1, bp = an = -1 and sp = sn = 0.5 give a differential gain of 2 with no common-mode or supply term, so both figures sit at the bench's 200 dB ceiling; nb_volt 0.5 V, dp_volt and dn_volt 0.45 V and 16.5 kOhm (90.909 uA at 1.5 V) keep the point live; the outputs are ideal sources, so the 2 pF loads do not move the 1 Hz gains |
| ring_pitch_landed.json | a landed ring's contact moved along its loop: the cell nfet_01v8_lvt_w10_l0p35_f40_common_centroid_ptap_abut (pitch 500 nm), its licon at 270,2270 to 440,2440 nm (flattened, on the ring's left side), moved 0, +-5 and +-10 nm in y; `tests/test_ring_check.py` draws the cell and writes the moved GDS itself | worked by hand: the contact's neighbours sit 500 nm above and below it, so a move of 5 nm leaves a widest gap of 505 nm, the pitch plus the 5 nm grid step, margin 0 (passes), and 10 nm one of 510 nm, margin -5 (fails) |
| noise_standin.sp | a `bridge_pga` of ideal elements for the noise bench: rnp (10 kOhm) from INP and rnn (30 kOhm) from INN into the control of a differential gain `gain` (16), then one pole at `fpole` (20 kHz) of noiseless controlled sources and a capacitor, outputs about vdd/2; the live check's inner nets as in gain_standin.sp with nb at nb_share (0.3) of VDD; two pfet_01v8_lvt diodes XM1p and XM1n (2/0.5 um at 5 uA each) apart from the signal, for the bench's gm check; 16.5 kOhm from VDD to VSS; every coefficient a global `.param` | worked by hand: no current flows in rnp or rnn, so the input-referred density is sqrt(4kT (rnp + rnn)) = 25.75 nV/rtHz at 27 C at every frequency and gain; a single-ended referral would read twice that, and a gain taken at 1 kHz five times it at 100 kHz |
| trnoise_standin.sp | a `bridge_pga` of ideal elements for the trnoise bench: a differential gain of 16 (`standin_gain`) into one pole of 100 kOhm and 0.795775 pF (2.0000 MHz), outputs about vdd/2, the live check's inner nets, the two M1 diodes of noise_standin.sp, 16.5 kOhm from VDD to VSS | worked by hand in the trnoise tests: each arm's 4kTR through the gain and the pole, shaped by sinc^2 of the 125 ns sample, over the bench's band (bins 2 to 224 of 15.625 kHz) by Simpson's rule, checked against the closed form 8kTR G^2 fp (atan(f2/fp) - atan(f1/fp)) without the shaping; the pole's 100 kOhm adds its own noise, which the figure must leave out |
| startup_standin.sp | a `bridge_pga` of ideal elements for the startup bench: OUTP and OUTN at outp_share (0.55) and outn_share (0.45) of VDD, each through an RC of tau_p (2 us) and tau_n (1 us), with offp and offn added in the transient only; 16.5 kOhm from VDD to VSS, plus ioff drawn in the transient only and gi (0) times VDD's lag behind a copy of it through an RC of tau_i (5 us); the live check's inner nets as in gain_standin.sp; with nb_latch = 1 the outputs follow VDD only while the latch nb is live, `kick` (2 pF) from VDD starts it during a ramp and `hold` (a current at the .op only) holds it live there; every coefficient a global `.param` | worked by hand in the startup tests: an RC of tau on a ramp of slope s trails it by s tau (1 - exp(-10 us/tau)) at the ramp's end, 0.16389 V for outp at 1.5 V, so outp enters 10 mV of its level 2 ln(16.389) = 5.593 us after the ramp; an offset of +9.9 mV moves the far edge to 19.9 mV (4.217 us) and -9.9 mV the near edge to 0.1 mV; the .op current is 90.909 uA, so ioff of 49 % of it stays in the bench's 50 % band and 51 % never does; gi = 1 mS with tau_i = 5 us draws 648.5 uA at the ramp's end, within half the .op current 13.290 us later |
| loop_standin.sp | a `bridge_pga` of ideal elements for the loop bench: three two-pole loops of loop_two_pole.sp's kind, each with its Rin and C2 (and the transconductance that senses them) inside the instances that the bench cuts away: XRFp4 and XRFn4 on xp and xn, XM2p with XM3p1 and XM2n with XM3n1 at their gates on dp and dn (half of Rin and C2 each), XMCp and XMCn at their gates on cmfb (half of each part); in the Rf and local loops each half's stage drives its own half by ga (1.5 mS) and the other by gb (0.5 mS); the CMFB loop has cmfb_gm (50 uS) and cmfb_c2 (40 pF); the live check's nets at fixed shares of VDD; every coefficient a global `.param` | worked by hand in the loop tests with the probe tests' formula: the antiphase loops have ga - gb = 1 mS, T0 = 80, crossover 93.0 kHz and 47.91 deg; the in-phase local loop has ga + gb = 2 mS, T0 = 160, crossover 144.4 kHz and 35.19 deg; the CMFB loop is loop_alpha4.sp's, T0 = 4 and 103.77 deg; with local_gb = -0.5 mS the antiphase and in-phase local loops swap |
