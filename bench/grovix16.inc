* grovix16 under test with its pads, load and supplies, buffering (byp low) at trim code 0
* Benches drive src0..src15, sel0..sel15 and en, and set the selected channel at the start
* and its pad for bench/start16.inc.
.include spice/grovix_mux16.spice
.include spice/grovix_core.spice
.include spice/grovix16.spice
.include bench/pads16.inc
.include bench/start16.inc

Xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 en byp
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias out vdd 0 grovix16

Vbyp byp 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vtrim6 trim6 0 0
