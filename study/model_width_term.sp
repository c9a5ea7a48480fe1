* model width term: one nfet_01v8_lvt of four 10 um units against one unit with m = 4, at ff, -40 C
* The kit model's corner shift of Vth is a function of the instance's whole w, so
* the two differ away from tt although they are the same transistor. Run with
* `ngspice -b study/model_width_term.sp` beside a .spiceinit holding
* `set ngbehavior=hsa` and `set ng_nomodcheck`, as signoff runs its decks.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
vg g 0 0.6
vda da 0 0.3
vdb db 0 0.3
xa da g 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 m=1
xb db g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 m=4

.control
set num_threads=1
op
let ratio_pct = 100 * (i(vda) / i(vdb) - 1)
print ratio_pct
.endc
.end
