Verilog-A OTA as a 5 pF follower with known parameters
.model ota grovix_ota a0=1e4 gm=5m tau2=0.2n itail=100u isource=50u isink=200u vfold=1
+ vos=2m vref=1.0 vlow=0.1 vhigh=0.3

Vsup vdd 0 3.3
Ven en 0 3.3
Vibsup ibsup 0 3.3
Iib ibsup ibias 10u
Vsrc inp 0 pwl(0 0.55 1u 0.55 1.002u 1.55 3u 1.55 3.002u 0.55)
Nota inp out out ibias en vdd 0 ota
Cload out 0 5p

.control
set filetype=binary
tran 0.1n 5u 0 0.5n
write model_follower.raw v(inp) v(out) v(ibias)
.endc
.end
