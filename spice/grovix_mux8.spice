* Grovix 8:1 input mux

.subckt grovix_mux8 p0 p1 p2 p3 p4 p5 p6 p7 mux
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss

* channel switches
xch0 p0 mux sel0 vdd vss grovix_tgate
xch1 p1 mux sel1 vdd vss grovix_tgate
xch2 p2 mux sel2 vdd vss grovix_tgate
xch3 p3 mux sel3 vdd vss grovix_tgate
xch4 p4 mux sel4 vdd vss grovix_tgate
xch5 p5 mux sel5 vdd vss grovix_tgate
xch6 p6 mux sel6 vdd vss grovix_tgate
xch7 p7 mux sel7 vdd vss grovix_tgate

.ends grovix_mux8
