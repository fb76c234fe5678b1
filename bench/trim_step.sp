Grovix trim_step: the core's output shift at every trim code, in unity feedback at 1.0 V
.include spice/grovix_core.spice

Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vibsup ibsup 0 {vdd}
Iib ibsup ibias 10u
Vin inp 0 1.0
Xdut inp out out ibias en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 grovix_core
Cload out 0 5p

* the code as a voltage, -63 to 63, decoded into the sign bit trim6 and the magnitude
Vcode code 0 0
Bmagnitude magnitude 0 v = floor(abs(v(code)) + 0.5)
Btrim6 trim6 0 v = v(code) < 0 ? {vdd} : 0
Btrim0 trim0 0 v = {vdd}*(v(magnitude) - 2*floor(v(magnitude)/2 + 0.25))
Btrim1 trim1 0 v = {vdd}*(floor(v(magnitude)/2 + 0.25) - 2*floor(v(magnitude)/4 + 0.125))
Btrim2 trim2 0 v = {vdd}*(floor(v(magnitude)/4 + 0.125) - 2*floor(v(magnitude)/8 + 0.0625))
Btrim3 trim3 0 v = {vdd}*(floor(v(magnitude)/8 + 0.0625) - 2*floor(v(magnitude)/16 + 0.03125))
Btrim4 trim4 0 v = {vdd}*(floor(v(magnitude)/16 + 0.03125) - 2*floor(v(magnitude)/32 + 0.015625))
Btrim5 trim5 0 v = {vdd}*(floor(v(magnitude)/32 + 0.015625) - 2*floor(v(magnitude)/64 + 0.0078125))

.control
save v(out) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
dc vcode -63 63 1
let shift = (v(out) - v(out)[63])*1000

let steps = shift[1,126] - shift[0,125]
let step = vecmax(abs(steps))
let up = shift[126]
let down = -shift[0]
let range = min(up, down)
let lsb = (shift[126] - shift[0])/126*1000
echo "step_mv = $&step"
echo "range_mv = $&range"
echo "range_up_mv = $&up"
echo "range_down_mv = $&down"
echo "lsb_uv = $&lsb"
print shift[0] shift[1] shift[31] shift[32] shift[62] shift[63] shift[64] shift[95] shift[96] shift[126]
print v(trim0)[126] v(trim5)[126] v(trim6)[0] v(trim6)[126] v(trim5)[95] v(trim4)[95]
.endc
.end
