* mim: extracted cap_mim_m3_1 capacitors against the kit model at their drawn w and l
* Each top plate is driven with 1 V AC over vdd/2 and its bottom plate held at vdd/2
* through an ammeter, so the current read is that of the capacitance across the two
* terminals alone; the kit reference sees the same. err_pct is the extracted
* capacitance over the kit's, less one, from the reactive currents at 1 MHz.

vcm cm 0 {vdd/2}

* CAP_MIM_M3_1_W1_L1
xx1 x1 bx1 cap_mim_m3_1_w1_l1
vx1 x1 cm dc 0 ac 1
vbx1 bx1 cm 0
vk1 k1 cm dc 0 ac 1
vbk1 bk1 cm 0
xk1 k1 bk1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* CAP_MIM_M3_1_W1_L1_ABUT
xx2 x2 bx2 x3 bx3 cap_mim_m3_1_w1_l1_abut
vx2 x2 cm dc 0 ac 1
vbx2 bx2 cm 0
vk2 k2 cm dc 0 ac 1
vbk2 bk2 cm 0
xk2 k2 bk2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
vx3 x3 cm dc 0 ac 1
vbx3 bx3 cm 0
vk3 k3 cm dc 0 ac 1
vbk3 bk3 cm 0
xk3 k3 bk3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* CAP_MIM_M3_1_W10_L5
xx4 x4 bx4 cap_mim_m3_1_w10_l5
vx4 x4 cm dc 0 ac 1
vbx4 bx4 cm 0
vk4 k4 cm dc 0 ac 1
vbk4 bk4 cm 0
xk4 k4 bk4 sky130_fd_pr__cap_mim_m3_1 w=10 l=5

* CAP_MIM_M3_1_W10_L5_ABUT
xx5 x5 bx5 x6 bx6 cap_mim_m3_1_w10_l5_abut
vx5 x5 cm dc 0 ac 1
vbx5 bx5 cm 0
vk5 k5 cm dc 0 ac 1
vbk5 bk5 cm 0
xk5 k5 bk5 sky130_fd_pr__cap_mim_m3_1 w=10 l=5
vx6 x6 cm dc 0 ac 1
vbx6 bx6 cm 0
vk6 k6 cm dc 0 ac 1
vbk6 bk6 cm 0
xk6 k6 bk6 sky130_fd_pr__cap_mim_m3_1 w=10 l=5

* CAP_MIM_M3_1_W20_L20
xx7 x7 bx7 cap_mim_m3_1_w20_l20
vx7 x7 cm dc 0 ac 1
vbx7 bx7 cm 0
vk7 k7 cm dc 0 ac 1
vbk7 bk7 cm 0
xk7 k7 bk7 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* CAP_MIM_M3_1_W20_L20_ABUT
xx8 x8 bx8 x9 bx9 cap_mim_m3_1_w20_l20_abut
vx8 x8 cm dc 0 ac 1
vbx8 bx8 cm 0
vk8 k8 cm dc 0 ac 1
vbk8 bk8 cm 0
xk8 k8 bk8 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vx9 x9 cm dc 0 ac 1
vbx9 bx9 cm 0
vk9 k9 cm dc 0 ac 1
vbk9 bk9 cm 0
xk9 k9 bk9 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
ac lin 1 1meg 1meg
let err_pct = 100 * (imag(i(vbx1)) / imag(i(vbk1)) - 1)
print err_pct
let err_pct = 100 * (imag(i(vbx2)) / imag(i(vbk2)) - 1)
print err_pct
let err_pct = 100 * (imag(i(vbx3)) / imag(i(vbk3)) - 1)
print err_pct
let err_pct = 100 * (imag(i(vbx4)) / imag(i(vbk4)) - 1)
print err_pct
let err_pct = 100 * (imag(i(vbx5)) / imag(i(vbk5)) - 1)
print err_pct
let err_pct = 100 * (imag(i(vbx6)) / imag(i(vbk6)) - 1)
print err_pct
let err_pct = 100 * (imag(i(vbx7)) / imag(i(vbk7)) - 1)
print err_pct
let err_pct = 100 * (imag(i(vbx8)) / imag(i(vbk8)) - 1)
print err_pct
let err_pct = 100 * (imag(i(vbx9)) / imag(i(vbk9)) - 1)
print err_pct
.endc
.end
