Grovix tgate_hold: an off T switch with its pad side held 1.0 V beyond either rail
* The clamp_node row lets the protection node sit up to 1.0 V beyond the rail it is
* pushed past, so an off switch must hold the mux node there. The mux node is fed
* from 1.0 V through 3.5 kOhm, the 1 kOhm source, the 500 Ohm rppd and a T switch
* at its 2 kOhm limit of the selected channel.

Vsup vdd 0 {vdd}
Vsel sel 0 0

* pad side below vss
Vlow alow 0 -1.0
Vsrc_low src_low 0 1.0
Rpath_low src_low blow 3.5k
Xlow alow blow sel vdd 0 grovix_tgate

* pad side above vdd
Vhigh ahigh 0 {vdd + 1.0}
Vsrc_high src_high 0 1.0
Rpath_high src_high bhigh 3.5k
Xhigh ahigh bhigh sel vdd 0 grovix_tgate

.control
op
let shift_low = (v(blow) - 1.0)*1000
let shift_high = (v(bhigh) - 1.0)*1000
let mid_low = v(xlow.mid)
let mid_high = v(xhigh.mid)
let shift = max(abs(shift_low), abs(shift_high))
echo "shift_low_mv = $&shift_low"
echo "shift_high_mv = $&shift_high"
echo "mid_low_v = $&mid_low"
echo "mid_high_v = $&mid_high"
echo "shift_mv = $&shift"
.endc
.end
