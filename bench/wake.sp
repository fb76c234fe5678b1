Grovix wake: en rises with the source at 1.0 V and out at 0 V
.include bench/channel.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc

* held off for 2 us, then enabled
Ven en 0 pwl(0 0 2u 0 2.002u {vdd})
.ic v(out)=0

* With en low most OTA nodes hang between off devices. At fs and sf, 3.0 V, -40 C
* the operating point then found no solution, and the transient op that ngspice
* fell back to ignored .ic. A 1 TOhm shunt on every node lets it converge at every
* corner tried. 100 TOhm failed at sf, and at fs it fell back again with out at 47 mV.
* The shunt sets where the floating nodes start, which moves the start-up time by
* about 7 % at tt, and it adds about 2 nA to the off current, nearly all of it at -40 C.
.option rshunt=1e12

.control
set filetype=binary
tran 0.1n 6u 0 1n
write wake.raw v(en) v(src0) v(out) i(vsup)
.endc
.end
