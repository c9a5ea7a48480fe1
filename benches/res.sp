* res: extracted res_xhigh_po segments against the kit model at their drawn w and l
* Each segment's R1 sits at the block's input common mode, vdd/2, and its R0 vt above,
* with the body at ground; its kit reference sees the same. err_pct is the extracted
* resistance over the kit's, less one, from the two currents.

.param vt = 0.1
vcm cm 0 {vdd/2}

* RES_XHIGH_PO_W0P35_L0P51
xx1 x1 cm 0 res_xhigh_po_w0p35_l0p51
vx1 x1 cm {vt}
vk1 k1 cm {vt}
xk1 k1 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=0.51

* RES_XHIGH_PO_W0P35_L0P51_ABUT
xx2 x2 cm x3 cm 0 res_xhigh_po_w0p35_l0p51_abut
vx2 x2 cm {vt}
vk2 k2 cm {vt}
xk2 k2 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=0.51
vx3 x3 cm {vt}
vk3 k3 cm {vt}
xk3 k3 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=0.51

* RES_XHIGH_PO_W1P41_L8
xx4 x4 cm 0 res_xhigh_po_w1p41_l8
vx4 x4 cm {vt}
vk4 k4 cm {vt}
xk4 k4 cm 0 sky130_fd_pr__res_xhigh_po w=1.41 l=8

* RES_XHIGH_PO_W1P41_L8_ABUT
xx5 x5 cm x6 cm 0 res_xhigh_po_w1p41_l8_abut
vx5 x5 cm {vt}
vk5 k5 cm {vt}
xk5 k5 cm 0 sky130_fd_pr__res_xhigh_po w=1.41 l=8
vx6 x6 cm {vt}
vk6 k6 cm {vt}
xk6 k6 cm 0 sky130_fd_pr__res_xhigh_po w=1.41 l=8

* RES_XHIGH_PO_W2P85_L20
xx7 x7 cm 0 res_xhigh_po_w2p85_l20
vx7 x7 cm {vt}
vk7 k7 cm {vt}
xk7 k7 cm 0 sky130_fd_pr__res_xhigh_po w=2.85 l=20

* RES_XHIGH_PO_W2P85_L20_ABUT
xx8 x8 cm x9 cm 0 res_xhigh_po_w2p85_l20_abut
vx8 x8 cm {vt}
vk8 k8 cm {vt}
xk8 k8 cm 0 sky130_fd_pr__res_xhigh_po w=2.85 l=20
vx9 x9 cm {vt}
vk9 k9 cm {vt}
xk9 k9 cm 0 sky130_fd_pr__res_xhigh_po w=2.85 l=20

* RES_XHIGH_PO_W0P69_L2
xx10 x10 cm 0 res_xhigh_po_w0p69_l2
vx10 x10 cm {vt}
vk10 k10 cm {vt}
xk10 k10 cm 0 sky130_fd_pr__res_xhigh_po w=0.69 l=2

* RES_XHIGH_PO_W5P73_L4
xx11 x11 cm 0 res_xhigh_po_w5p73_l4
vx11 x11 cm {vt}
vk11 k11 cm {vt}
xk11 k11 cm 0 sky130_fd_pr__res_xhigh_po w=5.73 l=4

.control
set num_threads=1
op
let err_pct = 100 * (i(vk1) / i(vx1) - 1)
print err_pct
let err_pct = 100 * (i(vk2) / i(vx2) - 1)
print err_pct
let err_pct = 100 * (i(vk3) / i(vx3) - 1)
print err_pct
let err_pct = 100 * (i(vk4) / i(vx4) - 1)
print err_pct
let err_pct = 100 * (i(vk5) / i(vx5) - 1)
print err_pct
let err_pct = 100 * (i(vk6) / i(vx6) - 1)
print err_pct
let err_pct = 100 * (i(vk7) / i(vx7) - 1)
print err_pct
let err_pct = 100 * (i(vk8) / i(vx8) - 1)
print err_pct
let err_pct = 100 * (i(vk9) / i(vx9) - 1)
print err_pct
let err_pct = 100 * (i(vk10) / i(vx10) - 1)
print err_pct
let err_pct = 100 * (i(vk11) / i(vx11) - 1)
print err_pct
.endc
.end
