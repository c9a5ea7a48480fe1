* mirror: output over input current of the extracted ratioed cascode mirrors against the same mirrors of kit devices
* Each mirror takes 20 uA, one unit's current, into IN from vdd through an ammeter, its
* cascode gates sit at 0.4 V and its output is held at vdd/2 through its own ammeter.
* Beside each sits its kit copy: the devices of its description, dummies included,
* written out as kit device lines with the same sources. err_pct is the extracted
* mirror's Iout/Iin over the kit copy's, less one, in %.

vsup vdd 0 {vdd}
vcas vc 0 0.4
vlevel lvl 0 {vdd/2}

* NFET_01V8_LVT_W5_L1_NVT_W5_L0P9_MIRROR_1_2
xm1 in1 out1 vc 0 nfet_01v8_lvt_w5_l1_nvt_w5_l0p9_mirror_1_2
ii1 vdd ia1 20u
vi1 ia1 in1 0
vo1 out1 lvl 0
iik1 vdd iak1 20u
vik1 iak1 ink1 0
vok1 outk1 lvl 0
xk1dum1 0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=6 m=1 ad=10.15 as=0 pd=74.06 ps=0
xk1mout noutk1 ink1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk1min nink1 ink1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk1dum2 noutk1 0 noutk1 0 sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=8 m=1 ad=14.5 as=0 pd=105.8 ps=0
xk1cout outk1 vc noutk1 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk1dum3 nink1 0 nink1 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 m=1 ad=7.25 as=0 pd=52.9 ps=0
xk1cin ink1 vc nink1 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NFET_01V8_LVT_W5_L1_NVT_W5_L0P9_MIRROR_1_2_ABUT
xm2 in2 out2 vc in3 out3 vc 0 nfet_01v8_lvt_w5_l1_nvt_w5_l0p9_mirror_1_2_abut
ii2 vdd ia2 20u
vi2 ia2 in2 0
vo2 out2 lvl 0
iik2 vdd iak2 20u
vik2 iak2 ink2 0
vok2 outk2 lvl 0
xk2dum1 0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=6 m=1 ad=10.15 as=0 pd=74.06 ps=0
xk2mout noutk2 ink2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk2min nink2 ink2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk2dum2 noutk2 0 noutk2 0 sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=8 m=1 ad=14.5 as=0 pd=105.8 ps=0
xk2cout outk2 vc noutk2 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk2dum3 nink2 0 nink2 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 m=1 ad=7.25 as=0 pd=52.9 ps=0
xk2cin ink2 vc nink2 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ii3 vdd ia3 20u
vi3 ia3 in3 0
vo3 out3 lvl 0
iik3 vdd iak3 20u
vik3 iak3 ink3 0
vok3 outk3 lvl 0
xk3dum1 0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=6 m=1 ad=10.15 as=0 pd=74.06 ps=0
xk3mout noutk3 ink3 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk3min nink3 ink3 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk3dum2 noutk3 0 noutk3 0 sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=8 m=1 ad=14.5 as=0 pd=105.8 ps=0
xk3cout outk3 vc noutk3 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk3dum3 nink3 0 nink3 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 m=1 ad=7.25 as=0 pd=52.9 ps=0
xk3cin ink3 vc nink3 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NFET_01V8_LVT_W5_L1_NVT_W5_L0P9_MIRROR_1_4
xm4 in4 out4 vc 0 nfet_01v8_lvt_w5_l1_nvt_w5_l0p9_mirror_1_4
ii4 vdd ia4 20u
vi4 ia4 in4 0
vo4 out4 lvl 0
iik4 vdd iak4 20u
vik4 iak4 ink4 0
vok4 outk4 lvl 0
xk4dum1 0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 m=1 ad=13.05 as=0 pd=95.22 ps=0
xk4mout noutk4 ink4 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk4min nink4 ink4 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk4dum2 noutk4 0 noutk4 0 sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=8 m=1 ad=14.5 as=0 pd=105.8 ps=0
xk4cout outk4 vc noutk4 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk4dum3 nink4 0 nink4 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 m=1 ad=7.25 as=0 pd=52.9 ps=0
xk4cin ink4 vc nink4 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NFET_01V8_LVT_W5_L1_NVT_W5_L0P9_MIRROR_1_4_ABUT
xm5 in5 out5 vc in6 out6 vc 0 nfet_01v8_lvt_w5_l1_nvt_w5_l0p9_mirror_1_4_abut
ii5 vdd ia5 20u
vi5 ia5 in5 0
vo5 out5 lvl 0
iik5 vdd iak5 20u
vik5 iak5 ink5 0
vok5 outk5 lvl 0
xk5dum1 0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 m=1 ad=13.05 as=0 pd=95.22 ps=0
xk5mout noutk5 ink5 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk5min nink5 ink5 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk5dum2 noutk5 0 noutk5 0 sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=8 m=1 ad=14.5 as=0 pd=105.8 ps=0
xk5cout outk5 vc noutk5 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk5dum3 nink5 0 nink5 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 m=1 ad=7.25 as=0 pd=52.9 ps=0
xk5cin ink5 vc nink5 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ii6 vdd ia6 20u
vi6 ia6 in6 0
vo6 out6 lvl 0
iik6 vdd iak6 20u
vik6 iak6 ink6 0
vok6 outk6 lvl 0
xk6dum1 0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 m=1 ad=13.05 as=0 pd=95.22 ps=0
xk6mout noutk6 ink6 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk6min nink6 ink6 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk6dum2 noutk6 0 noutk6 0 sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=8 m=1 ad=14.5 as=0 pd=105.8 ps=0
xk6cout outk6 vc noutk6 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk6dum3 nink6 0 nink6 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 m=1 ad=7.25 as=0 pd=52.9 ps=0
xk6cin ink6 vc nink6 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set numdgt=9
op
let err_pct = 100 * ((i(vo1) / i(vi1)) / (i(vok1) / i(vik1)) - 1)
print err_pct
let err_pct = 100 * ((i(vo2) / i(vi2)) / (i(vok2) / i(vik2)) - 1)
print err_pct
let err_pct = 100 * ((i(vo3) / i(vi3)) / (i(vok3) / i(vik3)) - 1)
print err_pct
let err_pct = 100 * ((i(vo4) / i(vi4)) / (i(vok4) / i(vik4)) - 1)
print err_pct
let err_pct = 100 * ((i(vo5) / i(vi5)) / (i(vok5) / i(vik5)) - 1)
print err_pct
let err_pct = 100 * ((i(vo6) / i(vi6)) / (i(vok6) / i(vik6)) - 1)
print err_pct
.endc
.end
