Grovix bypass_ron: on-resistance of the closed bypass switch over 0 V to VDD
.include spice/grovix_bypass.spice

Vsup vdd 0 {vdd}
Vbyp byp 0 {vdd}
* en low, since the switch follows byp alone
Ven en 0 0
Vlevel mux 0 0

* 1 mV across the switch; its current closes the loop through Vdrop
Vdrop mux out 1m
Xdut mux out en byp en_core vdd 0 grovix_bypass

* 0 V to VDD in 25 mV steps
.control
op
let supply = v(vdd)
let steps = floor(supply/0.025 + 0.5) + 1
set supply = $&supply
set steps = $&steps
dc vlevel 0 $supply 0.025
let ron = 1m/abs(i(vdrop))
let level = v(mux)

* worst point and its level; a short sweep prints no figure
let worst = vecmax(ron)
let peak = vecmax((ron ge worst)*level)
let count = length(ron)
if count eq $steps
  let kohm = worst/1k
  echo "kohm = $&kohm"
  echo "peak_v = $&peak"
else
  echo "bypass_ron: the sweep holds $&count of $steps levels"
end
.endc
.end
