Grovix settle: 1 V step from 0.55 V to 1.55 V through the whole channel
.include bench/channel.inc

Vsrc src0 0 pwl(0 0.55 1u 0.55 1.002u 1.55)

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc
Ven en 0 {vdd}

.control
set filetype=binary
* A 2 ns step cap moved the settling time by 0.26 ns against 0.5 ns at ss_hot, in a
* third of the time. The solver shortens its step through the edge by itself.
tran 0.1n 2.5u 0 2n
write settle.raw v(src0) v(out)
.endc
.end
