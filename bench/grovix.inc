* Grovix under test with its pads, load and supplies, trim code 0
* Benches drive src0..src7, sel0..sel7, en and byp.
.include spice/grovix_mux8.spice
.include spice/grovix_core.spice
.include spice/grovix.spice
.include bench/pads.inc
.include bench/start.inc

Xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en byp
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias out vdd 0 grovix

Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vtrim6 trim6 0 0
