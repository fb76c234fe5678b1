Grovix ibias_open: en high with no reference current at ibias
.include bench/channel.inc

Vsrc src0 0 1.0
.include bench/select0.inc
Ven en 0 {vdd}

* The reference source stays in the netlist at 0 A, which is an open pin. With no
* reference the operating point fails at -40 C, so the run starts from every node at
* 0 V with the supply up.
.control
alter iib dc = 0
set filetype=binary
tran 10n 20u 0 10n uic
write ibias_open.raw v(ibias) v(out) i(vsup)

meas tran out_end find v(out) at=20u
meas tran ibias_end find v(ibias) at=20u
meas tran idd_end find i(vsup) at=20u
let idd_na = -idd_end*1e9
echo "out_end_v = $&out_end"
echo "ibias_end_v = $&ibias_end"
echo "idd_na = $&idd_na"
.endc
.end
