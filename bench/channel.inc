* Grovix under test with its pads, load and supplies, buffering (byp low) at trim code 0
* Benches drive src0..src7, sel0..sel7 and en.
.include bench/grovix.inc

Vbyp byp 0 0
