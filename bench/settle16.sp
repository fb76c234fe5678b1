Grovix16 settle: 1 V step from 0.55 V to 1.55 V through channel 8, the farthest from the core's inp
.param selected=8 selected_pad=0.55
.include bench/grovix16.inc

Vsrc8 src8 0 pwl(0 0.55 1u 0.55 1.002u 1.55)

* idle channels at 1.0 V, channel 8 selected
Vsrc0 src0 0 1.0
Vsrc1 src1 0 1.0
Vsrc2 src2 0 1.0
Vsrc3 src3 0 1.0
Vsrc4 src4 0 1.0
Vsrc5 src5 0 1.0
Vsrc6 src6 0 1.0
Vsrc7 src7 0 1.0
Vsrc9 src9 0 1.0
Vsrc10 src10 0 1.0
Vsrc11 src11 0 1.0
Vsrc12 src12 0 1.0
Vsrc13 src13 0 1.0
Vsrc14 src14 0 1.0
Vsrc15 src15 0 1.0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 {vdd}
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
Ven en 0 {vdd}

.control
set filetype=binary
* the step cap of the grovix settle bench
tran 0.1n 2.5u 0 2n
write settle.raw v(src8) v(out)
.endc
.end
