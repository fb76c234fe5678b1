Grovix prot_leak: pad current of one protection, its p node open as behind an off switch
.include spice/grovix_prot.spice
.option abstol=1e-15 gmin=1e-15

Vsup vdd 0 {vdd}
Vpad pad 0 0
Xdut pad p vdd 0 grovix_prot

* pad from 0 V to VDD in 50 mV steps
.control
op
let supply = v(vdd)
let range_top = v(vdd) - 1.4
set supply = $&supply
set range_top = $&range_top
dc vpad 0 $supply 0.05
let leak = abs(i(vpad))
let worst = vecmax(leak)*1e12
let at_vss = leak[0]*1e12
let at_vdd = leak[length(leak) - 1]*1e12
echo "pa = $&worst"
echo "vss_pa = $&at_vss"
echo "vdd_pa = $&at_vdd"

* the input range alone, 0.5 V to VDD-1.4 V
dc vpad 0.5 $range_top 0.05
let range = vecmax(abs(i(vpad)))*1e12
echo "range_pa = $&range"
.endc
.end
