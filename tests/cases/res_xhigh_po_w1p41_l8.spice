* res_xhigh_po_w1p41_l8: written from its description by dhalayoutkit
.subckt res_xhigh_po_w1p41_l8 R0 R1 B
XR1 R0 R1 B sky130_fd_pr__res_xhigh_po w=1.41 l=8
.ends res_xhigh_po_w1p41_l8
