* 2.5 mA out of and into off pad 1 while channel 0 passes 1.0 V

Vsrc src0 0 1.0

* pad 1: held at 1.0 V for the reference, then fed by a current source
* Rhold opens to 1 TOhm for the injection, so under 10 pA of the 2.5 mA leaks back
* into the 1.0 V source.
Vhold hold 0 1.0
Rhold hold src1 1m
Iinj 0 src1 0

* idle channels at 1.0 V, channel 0 selected
Vsrc2 src2 0 1.0
Vsrc3 src3 0 1.0
Vsrc4 src4 0 1.0
Vsrc5 src5 0 1.0
Vsrc6 src6 0 1.0
Vsrc7 src7 0 1.0
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Ven en 0 {vdd}

.control

* reference, pad 1 at 1.0 V
op
set reference = $curplot

* 2.5 mA out of the pad
alter rhold = 1e12
alter iinj dc = -2.5m
op
set low = $curplot
let shift_low = ({$low}.v(out) - {$reference}.v(out))*1000
let ipad = v(src1) - v(in1)
let beyond = -v(xdut.p1)
let vmid = v(xdut.xmux.xch1.mid)
echo "shift_low_mv = $&shift_low"
echo "pad1_low_ma = $&ipad"
echo "clamp_low_v = $&beyond"
echo "mid_low_v = $&vmid"

* 2.5 mA into the pad
alter iinj dc = 2.5m
op
set high = $curplot
let shift_high = ({$high}.v(out) - {$reference}.v(out))*1000
let ipad = v(src1) - v(in1)
let beyond = v(xdut.p1) - v(vdd)
let vmid = v(xdut.xmux.xch1.mid)
echo "shift_high_mv = $&shift_high"
echo "pad1_high_ma = $&ipad"
echo "clamp_high_v = $&beyond"
echo "mid_high_v = $&vmid"

let shift = max(abs({$low}.shift_low), abs(shift_high))
let clamp = max({$low}.beyond, beyond)
echo "shift_mv = $&shift"
echo "clamp_v = $&clamp"
.endc
