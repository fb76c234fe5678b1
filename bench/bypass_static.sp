Grovix bypass_static: out against the source over 0 V to VDD in bypass, en high and low
.include bench/grovix.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc
Ven en 0 {vdd}
Vbyp byp 0 {vdd}

.control
op
let top = v(vdd)
set top = "$&top"

* en high, which byp must override, then en low. Each sweep runs from 0 V in 10 mV
* steps, and an operating point at VDD itself makes sure that the top end is in.
dc vsrc 0 $top 0.01
let high = vecmax(abs(v(out) - v(src0)))*1000
set high = "$&high"
alter vsrc dc = $top
op
let high = max($high, abs(v(out) - v(src0))*1000)
set high = "$&high"
alter vsrc dc = 1.0
alter ven dc = 0
dc vsrc 0 $top 0.01
let low = vecmax(abs(v(out) - v(src0)))*1000
set low = "$&low"
alter vsrc dc = $top
op
let low = max($low, abs(v(out) - v(src0))*1000)
let worst = max(low, $high)
echo "error_en_high_mv = $high"
echo "error_en_low_mv = $&low"
echo "error_mv = $&worst"
.endc
.end
