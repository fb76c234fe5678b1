* Pads, reference current, load and supply around the channel

Vsup vdd 0 {vdd}

* 1 kOhm sources and primary ESD
Rsrc0 src0 in0 1k
Rsrc1 src1 in1 1k
Rsrc2 src2 in2 1k
Rsrc3 src3 in3 1k
Rsrc4 src4 in4 1k
Rsrc5 src5 in5 1k
Rsrc6 src6 in6 1k
Rsrc7 src7 in7 1k
Cpad0 in0 0 1p
Cpad1 in1 0 1p
Cpad2 in2 0 1p
Cpad3 in3 0 1p
Cpad4 in4 0 1p
Cpad5 in5 0 1p
Cpad6 in6 0 1p
Cpad7 in7 0 1p

* reference current from its own supply, so vdd carries the chip's current alone
Vibsup ibsup 0 {vdd}
Iib ibsup ibias 10u

* ADC sampling capacitor
Cload out 0 5p
