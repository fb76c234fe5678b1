* grovix16: sixteen protected inputs, the 16:1 mux and the buffer in unity feedback, with its bypass
.subckt grovix16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 en byp
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias out vdd vss

* secondary protection
Xprot0 in0 p0 vdd vss grovix_prot
Xprot1 in1 p1 vdd vss grovix_prot
Xprot2 in2 p2 vdd vss grovix_prot
Xprot3 in3 p3 vdd vss grovix_prot
Xprot4 in4 p4 vdd vss grovix_prot
Xprot5 in5 p5 vdd vss grovix_prot
Xprot6 in6 p6 vdd vss grovix_prot
Xprot7 in7 p7 vdd vss grovix_prot
Xprot8 in8 p8 vdd vss grovix_prot
Xprot9 in9 p9 vdd vss grovix_prot
Xprot10 in10 p10 vdd vss grovix_prot
Xprot11 in11 p11 vdd vss grovix_prot
Xprot12 in12 p12 vdd vss grovix_prot
Xprot13 in13 p13 vdd vss grovix_prot
Xprot14 in14 p14 vdd vss grovix_prot
Xprot15 in15 p15 vdd vss grovix_prot

* channel select
Xmux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 mux
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss grovix_mux16

* bypass switch, and the core's enable cut while it is closed
Xbypass mux out en byp en_core vdd vss grovix_bypass

* buffer, follower connection inn = out
Xcore mux out out ibias en_core trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss grovix_core
.ends grovix16
