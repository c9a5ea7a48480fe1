* res_xhigh_po_w0p69_l2_array_t1_3_d1: written from its description by dhalayoutkit
.subckt res_xhigh_po_w0p69_l2_array_t1_3_d1 T0 T1 T3 B
XU1 T0 T1 B sky130_fd_pr__res_xhigh_po w=0.69 l=2
XU2 T1 N2 B sky130_fd_pr__res_xhigh_po w=0.69 l=2
XU3 N2 T3 B sky130_fd_pr__res_xhigh_po w=0.69 l=2
XD1 B B B sky130_fd_pr__res_xhigh_po w=0.69 l=2
XD2 B B B sky130_fd_pr__res_xhigh_po w=0.69 l=2
.ends res_xhigh_po_w0p69_l2_array_t1_3_d1
