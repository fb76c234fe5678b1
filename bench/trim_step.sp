Grovix trim_step: the core's output shift at every trim code, in unity feedback at 1.0 V
.include spice/grovix_core.spice

Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vibsup ibsup 0 {vdd}
Iib ibsup ibias 10u
Vin inp 0 1.0
Xdut inp out out ibias en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 grovix_core
Cload out 0 5p

* The code as a voltage, -63 to 63, decoded into the sign bit trim6 and the six magnitude
* bits. Between two codes each bit moves in a straight line from its level at the lower
* code to its level at the next, so that the sweep can take eighth steps and every
* operating point starts near the last. With whole steps, the gates of every switch
* that changes jumped by VDD and most points fell back to gmin stepping.
Vcode code 0 0
Bmagnitude magnitude 0 v = abs(v(code))
Blow low 0 v = floor(v(magnitude) + 1e-6) + 0.5
Bfraction fraction 0 v = min(max(v(magnitude) - v(low) + 0.5, 0), 1)
Btrim6 trim6 0 v = {vdd}*min(max(-v(code), 0), 1)
Btrim0 trim0 0 v = {vdd}*((1 - v(fraction))*(floor(v(low)/1) - 2*floor(v(low)/2)) + v(fraction)*(floor((v(low) + 1)/1) - 2*floor((v(low) + 1)/2)))
Btrim1 trim1 0 v = {vdd}*((1 - v(fraction))*(floor(v(low)/2) - 2*floor(v(low)/4)) + v(fraction)*(floor((v(low) + 1)/2) - 2*floor((v(low) + 1)/4)))
Btrim2 trim2 0 v = {vdd}*((1 - v(fraction))*(floor(v(low)/4) - 2*floor(v(low)/8)) + v(fraction)*(floor((v(low) + 1)/4) - 2*floor((v(low) + 1)/8)))
Btrim3 trim3 0 v = {vdd}*((1 - v(fraction))*(floor(v(low)/8) - 2*floor(v(low)/16)) + v(fraction)*(floor((v(low) + 1)/8) - 2*floor((v(low) + 1)/16)))
Btrim4 trim4 0 v = {vdd}*((1 - v(fraction))*(floor(v(low)/16) - 2*floor(v(low)/32)) + v(fraction)*(floor((v(low) + 1)/16) - 2*floor((v(low) + 1)/32)))
Btrim5 trim5 0 v = {vdd}*((1 - v(fraction))*(floor(v(low)/32) - 2*floor(v(low)/64)) + v(fraction)*(floor((v(low) + 1)/32) - 2*floor((v(low) + 1)/64)))

* Where the operating point starts: the values of bench/start_core.inc, whose paths run
* through the macro (xdut.xcore), on this bench's core, xdut itself. Without them the
* first point of the sweep at reltol 1e-5 needed the transient fallback at ss_cold.
.nodeset v(ibias)=0.88 v(xdut.vbt)={vdd-1.05} v(xdut.vbp)={vdd-1.27} v(xdut.vcp)={vdd-1.9} v(xdut.vcn)=0.97
+ v(xdut.enb)=0
.nodeset v(xdut.xota.tail)=1.75 v(xdut.xota.foldl)=0.24 v(xdut.xota.foldr)=0.24 v(xdut.xota.mirror)=0.72
+ v(xdut.xota.srcl)={vdd-0.75} v(xdut.xota.srcr)={vdd-0.75} v(out)=1.0
.nodeset v(xdut.xota.xtrim.ga)=0.9 v(xdut.xota.xtrim.rs)=1.65 v(xdut.xota.xtrim.unit)=0.77
+ v(xdut.xota.xtrim.sum)=0.24

.control
save v(out) v(code) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
* A step is about 70 uV on an output near 1 V, less than the 100 uV by which a point
* may still be off when it converges at reltol 1e-4. At 1e-5 one sample's steps agreed
* with those at 1e-6 within 0.1 nV, where at 1e-4 they were up to 19 uV off.
option reltol=1e-5
dc vcode -63 63 0.125

* the output at the whole codes, every eighth point, each checked against its code
let points = length(v(out))
let codes = vector(127)
let misplaced = 0
let index = 0
while index < 127
  let codes[index] = v(out)[8*index]
  let misplaced = misplaced + abs(v(code)[8*index] - index + 63)
  let index = index + 1
end
let shift = (codes - codes[63])*1000

let steps = shift[1,126] - shift[0,125]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let up = shift[126]
let down = -shift[0]
let range = min(up, down)
let lsb = (shift[126] - shift[0])/126*1000
let whole = (points eq 1009) and (misplaced lt 1e-6)
if whole
  echo "step_max_mv = $&step_max"
  echo "step_min_mv = $&step_min"
  echo "range_mv = $&range"
  echo "range_up_mv = $&up"
  echo "range_down_mv = $&down"
  echo "lsb_uv = $&lsb"
else
  echo "trim_step: the sweep holds $&points points, not 1009 at the codes' places"
end
print shift[0] shift[1] shift[31] shift[32] shift[62] shift[63] shift[64] shift[95] shift[96] shift[126]
print v(trim0)[1008] v(trim5)[1008] v(trim6)[0] v(trim6)[1008] v(trim5)[760] v(trim4)[760] v(trim4)[752]
.endc
.end
