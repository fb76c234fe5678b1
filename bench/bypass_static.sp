Grovix bypass_static: out against the source over 0.05 V to VDD-0.05 V in bypass, en high and low
.include bench/grovix.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc
Ven en 0 {vdd}
Vbyp byp 0 {vdd}

.control
op
let top = v(vdd) - 0.05
set top = "$&top"

* en high, which byp must override, then en low
dc vsrc 0.05 $top 0.01
let high = vecmax(abs(v(out) - v(src0)))*1000
set high = "$&high"
alter ven dc = 0
dc vsrc 0.05 $top 0.01
let low = vecmax(abs(v(out) - v(src0)))*1000
let worst = max(low, $high)
echo "error_en_high_mv = $high"
echo "error_en_low_mv = $&low"
echo "error_mv = $&worst"
.endc
.end
