* nfet_01v8_lvt_w1_l0p5_nvt_w1_l0p7_mirror_1_2: written from its description by dhalayoutkit
.subckt nfet_01v8_lvt_w1_l0p5_nvt_w1_l0p7_mirror_1_2 IN OUT VC VSS
XDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=6 m=1 ad=2.03 as=0 pd=18.06 ps=0
XMOUT NOUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN NIN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUM2 NOUT VSS NOUT VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.7 nf=8 m=1 ad=2.9 as=0 pd=25.8 ps=0
XCOUT OUT VC NOUT VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 nf=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUM3 NIN VSS NIN VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.7 nf=4 m=1 ad=1.45 as=0 pd=12.9 ps=0
XCIN IN VC NIN VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 nf=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nfet_01v8_lvt_w1_l0p5_nvt_w1_l0p7_mirror_1_2
