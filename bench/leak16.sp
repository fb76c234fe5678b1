Grovix16 leak: current into the off pads, both ends of the input range
.param selected=0 selected_pad=1.0
.include bench/grovix16.inc
.option abstol=1e-15 gmin=1e-15

* selected pad at the top of the range
Vsrc0 src0 0 1.0

* off pads at the bottom
Vsrc1 src1 0 0.5
Vsrc2 src2 0 0.5
Vsrc3 src3 0 0.5
Vsrc4 src4 0 0.5
Vsrc5 src5 0 0.5
Vsrc6 src6 0 0.5
Vsrc7 src7 0 0.5
Vsrc8 src8 0 0.5
Vsrc9 src9 0 0.5
Vsrc10 src10 0 0.5
Vsrc11 src11 0 0.5
Vsrc12 src12 0 0.5
Vsrc13 src13 0 0.5
Vsrc14 src14 0 0.5
Vsrc15 src15 0 0.5

* channel 0 selected
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
Ven en 0 {vdd}

.control
op
let vtop = v(vdd) - 1.4
set top = $&vtop
alter vsrc0 dc = $top
op
let low = abs(i(vsrc1))
let low = max(low, abs(i(vsrc2)))
let low = max(low, abs(i(vsrc3)))
let low = max(low, abs(i(vsrc4)))
let low = max(low, abs(i(vsrc5)))
let low = max(low, abs(i(vsrc6)))
let low = max(low, abs(i(vsrc7)))
let low = max(low, abs(i(vsrc8)))
let low = max(low, abs(i(vsrc9)))
let low = max(low, abs(i(vsrc10)))
let low = max(low, abs(i(vsrc11)))
let low = max(low, abs(i(vsrc12)))
let low = max(low, abs(i(vsrc13)))
let low = max(low, abs(i(vsrc14)))
let low = max(low, abs(i(vsrc15)))
set lowest = $&low

* reversed: off pads at the top, selected pad at the bottom
alter vsrc0 dc = 0.5
alter vsrc1 dc = $top
alter vsrc2 dc = $top
alter vsrc3 dc = $top
alter vsrc4 dc = $top
alter vsrc5 dc = $top
alter vsrc6 dc = $top
alter vsrc7 dc = $top
alter vsrc8 dc = $top
alter vsrc9 dc = $top
alter vsrc10 dc = $top
alter vsrc11 dc = $top
alter vsrc12 dc = $top
alter vsrc13 dc = $top
alter vsrc14 dc = $top
alter vsrc15 dc = $top
op
let high = abs(i(vsrc1))
let high = max(high, abs(i(vsrc2)))
let high = max(high, abs(i(vsrc3)))
let high = max(high, abs(i(vsrc4)))
let high = max(high, abs(i(vsrc5)))
let high = max(high, abs(i(vsrc6)))
let high = max(high, abs(i(vsrc7)))
let high = max(high, abs(i(vsrc8)))
let high = max(high, abs(i(vsrc9)))
let high = max(high, abs(i(vsrc10)))
let high = max(high, abs(i(vsrc11)))
let high = max(high, abs(i(vsrc12)))
let high = max(high, abs(i(vsrc13)))
let high = max(high, abs(i(vsrc14)))
let high = max(high, abs(i(vsrc15)))

let pa = max($lowest, high)*1e12
let low_pa = $lowest*1e12
let high_pa = high*1e12
echo "off_low_pa = $&low_pa"
echo "off_high_pa = $&high_pa"
echo "pa = $&pa"
.endc
.end
