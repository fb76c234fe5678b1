Grovix no_select: en high while sel0 falls and no channel is selected
.include bench/channel.inc

Vsrc0 src0 0 1.0
Vsrc1 src1 0 1.0
Vsrc2 src2 0 1.0
Vsrc3 src3 0 1.0
Vsrc4 src4 0 1.0
Vsrc5 src5 0 1.0
Vsrc6 src6 0 1.0
Vsrc7 src7 0 1.0
Vsel0 sel0 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Ven en 0 {vdd}

.control
set filetype=binary
tran 1n 11u 0 1n
write no_select.raw v(sel0) v(xdut.mux) v(out)

* selected, then the lowest point right after sel0 falls
meas tran mux_on find v(xdut.mux) at=0.99u
meas tran mux_low min v(xdut.mux) from=1u to=1.5u
meas tran mux_after find v(xdut.mux) at=2u
echo "mux_on_v = $&mux_on"
echo "mux_low_v = $&mux_low"
echo "mux_after_v = $&mux_after"

* drift of the floating mux node and of out, positive when rising
meas tran mux_early find v(xdut.mux) at=6u
meas tran mux_end find v(xdut.mux) at=11u
meas tran out_early find v(out) at=6u
meas tran out_end find v(out) at=11u
let mux_drift = (mux_end - mux_early)*1000/5
let out_drift = (out_end - out_early)*1000/5
echo "mux_drift_mv_us = $&mux_drift"
echo "out_drift_mv_us = $&out_drift"
echo "out_end_v = $&out_end"
.endc
.end
