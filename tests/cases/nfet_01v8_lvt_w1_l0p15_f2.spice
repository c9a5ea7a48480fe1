* nfet_01v8_lvt_w1_l0p15_f2: written from its description by dhalayoutkit
.subckt nfet_01v8_lvt_w1_l0p15_f2 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 m=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends nfet_01v8_lvt_w1_l0p15_f2
