Grovix tgate_ron: on-resistance of one closed T switch over the input range
.include spice/grovix_tgate.spice

Vsup vdd 0 {vdd}
Vsel sel 0 {vdd}
Va a 0 0.5

* 1 mV across the switch; its current closes the loop through Vdrop
Vdrop a b 1m
Xdut a b sel vdd 0 grovix_tgate

* 0.5 V to VDD-1.4 V in 25 mV steps
.control
op
let top = v(vdd) - 1.4
set top = $&top
dc va 0.5 $top 0.025
let ron = 1m/abs(i(vdrop))
let worst = vecmax(ron)/1k
let low = ron[0]/1k
let high = ron[length(ron) - 1]/1k
echo "kohm = $&worst"
echo "low_kohm = $&low"
echo "top_kohm = $&high"
.endc
.end
