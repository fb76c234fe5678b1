Grovix overdrive: off pad 1 driven past either rail while channel 0 passes 1.0 V
.include bench/channel.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc
Ven en 0 {vdd}

.control

* reference, pad 1 at 1.0 V
op
let ref = v(out)
set outref = $&ref
let err = (v(out) - v(src0))*1000
let ipad = -i(vsrc1)*1e6
echo "err_ref_mv = $&err"
echo "pad1_ref_ua = $&ipad"

* pad 1 at -0.5 V
* A failed op would leave the last plot current, so the old plots go first and
* reading v(out) then fails instead of returning a stale value.
alter vsrc1 dc = -0.5
destroy all
op
let shift = (v(out) - $outref)*1000
set shiftlow = $&shift
let err = (v(out) - v(src0))*1000
let ipad = -i(vsrc1)*1e6
let vp1 = v(xdut.p1)
echo "shift_low_mv = $&shift"
echo "err_low_mv = $&err"
echo "pad1_low_ua = $&ipad"
echo "p1_low_v = $&vp1"

* pad 1 at VDD+0.5 V
let vover = v(vdd) + 0.5
set over = $&vover
alter vsrc1 dc = $over
destroy all
op
let shift = (v(out) - $outref)*1000
set shifthigh = $&shift
let err = (v(out) - v(src0))*1000
let ipad = -i(vsrc1)*1e6
let vp1 = v(xdut.p1)
echo "shift_high_mv = $&shift"
echo "err_high_mv = $&err"
echo "pad1_high_ua = $&ipad"
echo "p1_high_v = $&vp1"

let worst = max(abs($shiftlow), abs($shifthigh))
echo "shift_mv = $&worst"
.endc
.end
