* RPA alone, diode connected: drain current against VSG at 5 mV steps
* The runner puts the kit's .lib and .temp after the title line and writes
* RPA's line from the block's netlist, on nodes d d s s, beside this deck as rpa.spice.
.include rpa.spice
vs s 0 1.5
vd d 0 0.75

.control
set num_threads=1
dc vd 1.2 0.3 -0.005
let vsg = v(s) - v(d)
let id = i(vd)
let k = 0
while k < length(vsg)
  let a = vsg[k]
  let b = id[k]
  echo "point = $&a $&b"
  let k = k + 1
end
.endc
.end
