Grovix wake: en rises with the source at 1.0 V and out at 0 V
.include bench/channel.inc

Vsrc src0 0 1.0

* idle channels at 1.0 V, channel 0 selected
.include bench/select0.inc

* held off for 2 us, then enabled
Ven en 0 pwl(0 0 2u 0 2.002u {vdd})
.ic v(out)=0

* With en low most OTA nodes hang between off devices. At fs, 3.0 V, -40 C the
* operating point then found no solution, and the transient op that ngspice fell
* back to ignored .ic. A 100 TOhm shunt on every node lets it converge (1 POhm
* did not), and draws only tens of fA a node, far below the leakage at 27 C.
.option rshunt=1e14

.control
set filetype=binary
tran 0.1n 6u 0 1n
write wake.raw v(en) v(src0) v(out) i(vsup)
.endc
.end
