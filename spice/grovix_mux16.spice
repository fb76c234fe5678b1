* Grovix 16:1 input mux

.subckt grovix_mux16 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 mux
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss

* left column
xch0 p0 mux sel0 vdd vss grovix_tgate
xch1 p1 mux sel1 vdd vss grovix_tgate
xch2 p2 mux sel2 vdd vss grovix_tgate
xch3 p3 mux sel3 vdd vss grovix_tgate
xch4 p4 mux sel4 vdd vss grovix_tgate
xch5 p5 mux sel5 vdd vss grovix_tgate
xch6 p6 mux sel6 vdd vss grovix_tgate
xch7 p7 mux sel7 vdd vss grovix_tgate

* right column, its mux lane across the core
xch8 p8 mux sel8 vdd vss grovix_tgate
xch9 p9 mux sel9 vdd vss grovix_tgate
xch10 p10 mux sel10 vdd vss grovix_tgate
xch11 p11 mux sel11 vdd vss grovix_tgate
xch12 p12 mux sel12 vdd vss grovix_tgate
xch13 p13 mux sel13 vdd vss grovix_tgate
xch14 p14 mux sel14 vdd vss grovix_tgate
xch15 p15 mux sel15 vdd vss grovix_tgate

.ends grovix_mux16
