Grovix bypass_mode: entering bypass from the buffer and leaving it, source at 1.0 V
.include bench/grovix.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc
Ven en 0 {vdd}

* buffer until 2 us, bypass until 4 us, then the buffer again
Vbyp byp 0 pwl(0 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0)

.control
set filetype=binary
tran 0.1n 7u 0 2n
write bypass_mode.raw v(byp) v(src0) v(out) i(vsup)
.endc
.end
