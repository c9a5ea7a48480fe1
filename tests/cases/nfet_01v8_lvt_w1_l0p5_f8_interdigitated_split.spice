* nfet_01v8_lvt_w1_l0p5_f8_interdigitated_split: written from its description by dhalayoutkit
.subckt nfet_01v8_lvt_w1_l0p5_f8_interdigitated_split DA GA SA DB GB SB B
XDUM1 SA B SA B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 m=1 ad=0.725 as=0 pd=6.45 ps=0
XA DA GA SA B sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=8 m=1 ad=1.16 as=1.16 pd=10.32 ps=10.32
XDUM2 SA B SB B sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=5 m=1 ad=0.725 as=0.725 pd=6.45 ps=6.45
XB DB GB SB B sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=8 m=1 ad=1.16 as=1.16 pd=10.32 ps=10.32
XDUM3 SB B SB B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 m=1 ad=0.725 as=0 pd=6.45 ps=0
.ends nfet_01v8_lvt_w1_l0p5_f8_interdigitated_split
