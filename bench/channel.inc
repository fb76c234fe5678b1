* Grovix under test with its pads, load and supplies
* Benches drive src0..src7, sel0..sel7 and en.
.include spice/grovix_mux8.spice
.include spice/grovix_core.spice
.include spice/grovix.spice
.include bench/pads.inc
.include bench/start.inc

Xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en ibias out vdd 0 grovix
