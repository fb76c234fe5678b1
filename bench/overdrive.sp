Grovix overdrive: off pad 1 driven past either rail while channel 0 passes 1.0 V
.include bench/channel.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc
Ven en 0 {vdd}

.control

* reference, pad 1 at 1.0 V
op
set reference = $curplot
let err = (v(out) - v(src0))*1000
let ipad = -i(vsrc1)*1e6
echo "err_ref_mv = $&err"
echo "pad1_ref_ua = $&ipad"

* The shifts are taken between the plots themselves. A value copied through a
* variable keeps only six digits, which is 1 uV at out and above the shift.

* pad 1 at -0.5 V
alter vsrc1 dc = -0.5
op
set low = $curplot
let shift_low = ({$low}.v(out) - {$reference}.v(out))*1000
let err = (v(out) - v(src0))*1000
let ipad = -i(vsrc1)*1e6
let vp1 = v(xdut.p1)
echo "shift_low_mv = $&shift_low"
echo "err_low_mv = $&err"
echo "pad1_low_ua = $&ipad"
echo "p1_low_v = $&vp1"

* pad 1 at VDD+0.5 V
let vover = v(vdd) + 0.5
set over = $&vover
alter vsrc1 dc = $over
op
set high = $curplot
let shift_high = ({$high}.v(out) - {$reference}.v(out))*1000
let err = (v(out) - v(src0))*1000
let ipad = -i(vsrc1)*1e6
let vp1 = v(xdut.p1)
echo "shift_high_mv = $&shift_high"
echo "err_high_mv = $&err"
echo "pad1_high_ua = $&ipad"
echo "p1_high_v = $&vp1"

let worst = max(abs({$low}.shift_low), abs(shift_high))
echo "shift_mv = $&worst"
.endc
.end
