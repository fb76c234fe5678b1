* Grovix bypass switch, mux straight to out

.subckt grovix_bypass mux out en byp en_core vdd vss

* switch gate drivers
xbypbn bypb byp vss vss sg13_hv_nmos w=1u l=0.6u ; PMOS switch gate and the NAND, rated length
xbypbp bypb byp vdd vdd sg13_hv_pmos w=2u l=0.5u ; PMOS switch gate and the NAND, rated length
xbypnn bypn bypb vss vss sg13_hv_nmos w=1u l=0.6u ; one NMOS switch gate, rated length
xbypnp bypn bypb vdd vdd sg13_hv_pmos w=2u l=0.5u ; one NMOS switch gate, rated length

* core enable, en and not byp
xgaten1 gate en gaten vss sg13_hv_nmos w=2u l=0.6u ; series pair, twice the inverter width
xgaten2 gaten bypb vss vss sg13_hv_nmos w=2u l=0.6u ; series pair, twice the inverter width
xgatep1 gate en vdd vdd sg13_hv_pmos w=2u l=0.5u ; parallel pair, inverter width, rated length
xgatep2 gate bypb vdd vdd sg13_hv_pmos w=2u l=0.5u ; parallel pair, inverter width, rated length
xencn en_core gate vss vss sg13_hv_nmos w=1u l=0.6u ; static load, the core's enable gates
xencp en_core gate vdd vdd sg13_hv_pmos w=2u l=0.5u ; static load, the core's enable gates

* switch
* The worst point lies near 1.9 V at ss, 3.0 V, where the NMOS is nearly off and the
* PMOS carries almost all of the current, so the PMOS takes most of the width.
xswn out bypn mux vss sg13_hv_nmos w=10u l=0.6u ng=8 ; the lower half of the range, widened with the PMOS from the 1.36 kOhm first cut
xswp out bypb mux vdd sg13_hv_pmos w=24u l=0.5u ng=12 ; 0.68 kOhm worst near 1.9 V at ss, 3.0 V, 85 C, for the 400 ns step

.ends grovix_bypass
