* cap_mim_m3_1_w10_l5: written from its description by dhalayoutkit
.subckt cap_mim_m3_1_w10_l5 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=5
.ends cap_mim_m3_1_w10_l5
