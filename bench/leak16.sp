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
let low = 0
foreach pad 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let low = max(low, abs(i(vsrc$pad)))
end
set lowest = $&low

* reversed: off pads at the top, selected pad at the bottom
alter vsrc0 dc = 0.5
foreach pad 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vsrc$pad dc = $top
end
op
let high = 0
foreach pad 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high = max(high, abs(i(vsrc$pad)))
end

let pa = max($lowest, high)*1e12
let low_pa = $lowest*1e12
let high_pa = high*1e12
echo "off_low_pa = $&low_pa"
echo "off_high_pa = $&high_pa"
echo "pa = $&pa"
.endc
.end
