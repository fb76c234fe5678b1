Grovix bypass_settle: 1 V steps through the bypass path into 5 pF, one ending at its resistance peak
.include bench/grovix.inc

* a 1 V pulse on a level set below
Vlevel level 0 0.05
Vstep src0 level pwl(0 0 1u 0 1.002u 1 2u 1 2.002u 0)

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc
Ven en 0 {vdd}
Vbyp byp 0 {vdd}

* 10 uA out of out, on only while the path's resistance is swept
Itest out 0 0

.control
set filetype=binary
op
let top = v(vdd) - 0.05
set top = "$&top"

* path from the source to out, 1 kOhm source included
alter itest dc = 10u
dc vlevel 0.05 $top 0.01
let resistance = (v(src0) - v(out))/10u
let most = vecmax(resistance)
let peak = vecmax((resistance ge most)*v(src0))
let kohm = most/1k
set peak = "$&peak"
echo "peak_v = $&peak"
echo "peak_kohm = $&kohm"
alter itest dc = 0

* low end, up to the peak, top end; each pulse steps up and back down
* A 2 ns step cap as in the settle bench.
alter vlevel dc = 0.05
tran 0.1n 3u 0 2n
write bypass_low.raw v(src0) v(out)
let start = $peak - 1
alter vlevel dc = $&start
tran 0.1n 3u 0 2n
write bypass_peak.raw v(src0) v(out)
let start = $top - 1
alter vlevel dc = $&start
tran 0.1n 3u 0 2n
write bypass_top.raw v(src0) v(out)
.endc
.end
