* resarray: extracted unit resistor arrays, each tap against its drawn unit count
* Each array's T0 sits at vdd/2 and its tap'th tap vt above it, with the rest of the
* string open and the body at ground, so each of the c units up to the tap sees vt/c.
* Its kit unit, at the drawn w and l, sees vt/c above vdd/2. err_pct is the tap's
* resistance over c kit units, less one: the kit unit's current over the tap's, times
* the tap's own voltage over vt.
*
* signoff sets tap (1 to 4) as a .param, which ngspice reads in expressions but not in
* .control, and the kit's parameters are lost under .if. So each array's source vx
* reaches its four taps through 1 Ohm (the tap'th) or 1 POhm (the others, left open),
* and count is the units up to that tap. vtap carries tap into .control, which stops
* the run unless it is 1, 2, 3 or 4 and takes each tap'th tap's voltage at its pin, so
* the 1 Ohm drops out. Every listed array has taps 1, 3, 7 and 15.

.param vt = 0.1
.param tap = 1
.param count = {tap == 1 ? 1 : tap == 2 ? 3 : tap == 3 ? 7 : 15}
.param sel1 = {tap == 1 ? 1 : 1e15}
.param sel2 = {tap == 2 ? 1 : 1e15}
.param sel3 = {tap == 3 ? 1 : 1e15}
.param sel4 = {tap == 4 ? 1 : 1e15}
vcm cm 0 {vdd/2}
vtap tapsel 0 {tap}

* RES_XHIGH_PO_W0P69_L24_ARRAY_T1_3_7_15
xx1 cm x1_1 x1_3 x1_7 x1_15 0 res_xhigh_po_w0p69_l24_array_t1_3_7_15
vx1 d1 cm {vt}
rs1_1 d1 x1_1 {sel1}
rs1_3 d1 x1_3 {sel2}
rs1_7 d1 x1_7 {sel3}
rs1_15 d1 x1_15 {sel4}
vk1 k1 cm {vt / count}
xk1 k1 cm 0 sky130_fd_pr__res_xhigh_po w=0.69 l=24

* RES_XHIGH_PO_W0P69_L24_ARRAY_T1_3_7_15_ABUT
xx2 cm x2_1 x2_3 x2_7 x2_15 cm x3_1 x3_3 x3_7 x3_15 0 res_xhigh_po_w0p69_l24_array_t1_3_7_15_abut
vx2 d2 cm {vt}
rs2_1 d2 x2_1 {sel1}
rs2_3 d2 x2_3 {sel2}
rs2_7 d2 x2_7 {sel3}
rs2_15 d2 x2_15 {sel4}
vk2 k2 cm {vt / count}
xk2 k2 cm 0 sky130_fd_pr__res_xhigh_po w=0.69 l=24
vx3 d3 cm {vt}
rs3_1 d3 x3_1 {sel1}
rs3_3 d3 x3_3 {sel2}
rs3_7 d3 x3_7 {sel3}
rs3_15 d3 x3_15 {sel4}
vk3 k3 cm {vt / count}
xk3 k3 cm 0 sky130_fd_pr__res_xhigh_po w=0.69 l=24

* RES_XHIGH_PO_W1P41_L48_ARRAY_T1_3_7_15
xx4 cm x4_1 x4_3 x4_7 x4_15 0 res_xhigh_po_w1p41_l48_array_t1_3_7_15
vx4 d4 cm {vt}
rs4_1 d4 x4_1 {sel1}
rs4_3 d4 x4_3 {sel2}
rs4_7 d4 x4_7 {sel3}
rs4_15 d4 x4_15 {sel4}
vk4 k4 cm {vt / count}
xk4 k4 cm 0 sky130_fd_pr__res_xhigh_po w=1.41 l=48

* RES_XHIGH_PO_W1P41_L48_ARRAY_T1_3_7_15_ABUT
xx5 cm x5_1 x5_3 x5_7 x5_15 cm x6_1 x6_3 x6_7 x6_15 0 res_xhigh_po_w1p41_l48_array_t1_3_7_15_abut
vx5 d5 cm {vt}
rs5_1 d5 x5_1 {sel1}
rs5_3 d5 x5_3 {sel2}
rs5_7 d5 x5_7 {sel3}
rs5_15 d5 x5_15 {sel4}
vk5 k5 cm {vt / count}
xk5 k5 cm 0 sky130_fd_pr__res_xhigh_po w=1.41 l=48
vx6 d6 cm {vt}
rs6_1 d6 x6_1 {sel1}
rs6_3 d6 x6_3 {sel2}
rs6_7 d6 x6_7 {sel3}
rs6_15 d6 x6_15 {sel4}
vk6 k6 cm {vt / count}
xk6 k6 cm 0 sky130_fd_pr__res_xhigh_po w=1.41 l=48

.control
set num_threads=1
op
let tap = v(tapsel)
let whole = floor(tap + 0.5)
if whole < 1 | whole > 4 | abs(tap - whole) > 1e-6
  echo "error: tap is $&tap, not 1, 2, 3 or 4"
  quit 1
end
let on1 = whole eq 1
let on2 = whole eq 2
let on3 = whole eq 3
let on4 = whole eq 4
let pin1 = on1 * v(x1_1) + on2 * v(x1_3) + on3 * v(x1_7) + on4 * v(x1_15)
let err_pct = 100 * (i(vk1) / i(vx1) * (pin1 - v(cm)) / (v(d1) - v(cm)) - 1)
print err_pct
let pin2 = on1 * v(x2_1) + on2 * v(x2_3) + on3 * v(x2_7) + on4 * v(x2_15)
let err_pct = 100 * (i(vk2) / i(vx2) * (pin2 - v(cm)) / (v(d2) - v(cm)) - 1)
print err_pct
let pin3 = on1 * v(x3_1) + on2 * v(x3_3) + on3 * v(x3_7) + on4 * v(x3_15)
let err_pct = 100 * (i(vk3) / i(vx3) * (pin3 - v(cm)) / (v(d3) - v(cm)) - 1)
print err_pct
let pin4 = on1 * v(x4_1) + on2 * v(x4_3) + on3 * v(x4_7) + on4 * v(x4_15)
let err_pct = 100 * (i(vk4) / i(vx4) * (pin4 - v(cm)) / (v(d4) - v(cm)) - 1)
print err_pct
let pin5 = on1 * v(x5_1) + on2 * v(x5_3) + on3 * v(x5_7) + on4 * v(x5_15)
let err_pct = 100 * (i(vk5) / i(vx5) * (pin5 - v(cm)) / (v(d5) - v(cm)) - 1)
print err_pct
let pin6 = on1 * v(x6_1) + on2 * v(x6_3) + on3 * v(x6_7) + on4 * v(x6_15)
let err_pct = 100 * (i(vk6) / i(vx6) * (pin6 - v(cm)) / (v(d6) - v(cm)) - 1)
print err_pct
.endc
.end
