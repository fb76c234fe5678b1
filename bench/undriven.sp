Grovix undriven: en taken low, then the source stepped from 1.0 V to 0.55 V
.include bench/channel.inc

Vsrc src0 0 pwl(0 1.0 2u 1.0 2.002u 0.55)

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc

* Start enabled and let out settle on the source.
Ven en 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

.control
set filetype=binary
tran 0.1n 5u 0 1n
write undriven.raw v(en) v(src0) v(xdut.mux) v(out)

* enabled, against the 1.0 V source
meas tran out_on find v(out) at=0.99u
let on_err = (out_on - 1.0)*1000
echo "out_on_err_mv = $&on_err"

* drop from en falling to just before the step
meas tran out_held find v(out) at=1.998u
let off_drop = (out_on - out_held)*1000
echo "en_off_drop_mv = $&off_drop"

* out before the step minus out 100 ns after it, positive when out falls
meas tran out_stepped find v(out) at=2.1u
let step_drop = (out_held - out_stepped)*1000
echo "step_drop_mv = $&step_drop"

* When en falls the tail is pulled to vss, and out drops by about 6 % of the
* tail's fall through the gate and well capacitance of the input pair. After that
* every node of the OTA is held, so we print the mean droop from 2.5 us to 5 us
* and the rate over the last 1 us, both positive when out falls.
meas tran out_early find v(out) at=2.5u
meas tran out_late find v(out) at=4u
meas tran out_end find v(out) at=5u
let droop = (out_early - out_end)*1000/2.5
let droop_late = (out_late - out_end)*1000/1.0
echo "droop_mv_us = $&droop"
echo "droop_late_mv_us = $&droop_late"
.endc
.end
