* loop_step: bridge_pga's differential output after a 10 mV differential input step
* study.block.loop puts a loop run's header (models, .temp, .param vdd and
* gain_code) and its cells after the title line. The inputs sit at vdd/2 and
* step by +5 mV and -5 mV in 1 ns at 1 us; 2 pF from each output to ground.

* the study decks' way: source stepping alone finds the operating point
.options noopiter gminsteps=0

.param b2 = {floor(gain_code/4)}
.param b1 = {floor(gain_code/2) - 2*floor(gain_code/4)}
.param b0 = {gain_code - 2*floor(gain_code/2)}
.param step = 10m

xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga
vsup vdd 0 dc {vdd}
vinp inp 0 pwl(0 {vdd/2} 1u {vdd/2} 1.001u {vdd/2 + step/2})
vinn inn 0 pwl(0 {vdd/2} 1u {vdd/2} 1.001u {vdd/2 - step/2})
vg2 g2 0 {b2*vdd}
vg1 g1 0 {b1*vdd}
vg0 g0 0 {b0*vdd}
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
* a 2 ns step limit resolves a ring of 5 MHz by 100 points a period
tran 2n 4u 0 2n
let out = v(outp) - v(outn)
set filetype=ascii
write loop_step.raw out
.endc
.end
