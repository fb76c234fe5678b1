Grovix overlap: sel1 raised for 200 ns on top of sel0, pads at 0.55 V and 1.55 V
.include bench/channel.inc

Vsrc0 src0 0 0.55
Vsrc1 src1 0 1.55
Vsrc2 src2 0 1.0
Vsrc3 src3 0 1.0
Vsrc4 src4 0 1.0
Vsrc5 src5 0 1.0
Vsrc6 src6 0 1.0
Vsrc7 src7 0 1.0

* sel0 held high, sel1 also high from 1 us to 1.2 us
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 pwl(0 0 1u 0 1.002u {vdd} 1.2u {vdd} 1.202u 0)
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Ven en 0 {vdd}

.control
set filetype=binary
tran 0.1n 2u 0 0.5n
write overlap.raw v(sel1) v(in0) v(in1) v(xdut.mux) v(out)

* levels before the overlap
meas tran in0_before find v(in0) at=0.99u
meas tran in1_before find v(in1) at=0.99u
meas tran out_before find v(out) at=0.99u

* extremes from sel1 rising until it is low again
* The window holds both sel1 edges, so the kicks at the edges and the loop's
* overshoot on out count along with the settled levels.
meas tran in0_peak max v(in0) from=1u to=1.202u
meas tran in1_dip min v(in1) from=1u to=1.202u
meas tran out_peak max v(out) from=1u to=1.202u
meas tran out_dip min v(out) from=1u to=1.202u

let in0_rise = (in0_peak - in0_before)*1000
let in1_fall = (in1_before - in1_dip)*1000
let out_move = max(out_peak - out_before, out_before - out_dip)*1000
echo "in0_rise_mv = $&in0_rise"
echo "in1_fall_mv = $&in1_fall"
echo "out_move_mv = $&out_move"

* back on channel 0, 300 ns after sel1 is low
meas tran out_back find v(out) at=1.5u
let back = abs(out_back - out_before)*1000
echo "out_back_mv = $&back"
.endc
.end
