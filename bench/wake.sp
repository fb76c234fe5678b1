Grovix wake: en rises with the source at 1.0 V and out at 0 V
.include bench/channel.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc

* held off for 2 us, then enabled
Ven en 0 pwl(0 0 2u 0 2.002u {vdd})
.ic v(out)=0

.control
set filetype=binary
* A 2 ns step cap moved the start-up time by 0.4 ns against 1 ns at ss_cold.
tran 0.1n 6u 0 2n
write wake.raw v(en) v(src0) v(out) i(vsup)
.endc
.end
