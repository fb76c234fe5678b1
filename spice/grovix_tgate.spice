* Grovix mux switch, T type

.subckt grovix_tgate a b sel vdd vss

* select inverter
xselbn selb sel vss vss sg13_hv_nmos w=1u l=0.6u ; static load, rated length
xselbp selb sel vdd vdd sg13_hv_pmos w=2u l=0.5u ; static load, rated length

* shunt gate, NOR of sel, padn and muxn
* The shunt opens as soon as sel rises. It closes only once both NMOS switch gates are
* low, and its long PMOS stack makes that edge slow on purpose. With L of 2 um the
* operating point needed source stepping at tt and ff_hot, so the stack uses 1.5 um.
xshuntn1 shunt sel vss vss sg13_hv_nmos w=1u l=0.6u ; small gate load, rated length
xshuntn2 shunt padn vss vss sg13_hv_nmos w=1u l=0.6u ; small gate load, rated length
xshuntn3 shunt muxn vss vss sg13_hv_nmos w=1u l=0.6u ; small gate load, rated length
xshuntp1 shuntp1 sel vdd vdd sg13_hv_pmos w=1u l=1.5u ; weak, delays the shunt closing
xshuntp2 shuntp2 padn shuntp1 vdd sg13_hv_pmos w=1u l=1.5u ; weak, delays the shunt closing
xshuntp3 shunt muxn shuntp2 vdd sg13_hv_pmos w=1u l=1.5u ; weak, delays the shunt closing

* switch enable, NOR of selb and shunt
* Strong NMOS against a weak PMOS pair puts the switching point near the shunt's own
* threshold, so the switches start to close only once the shunt is off.
xonn1 on selb vss vss sg13_hv_nmos w=2u l=0.6u ; low switching point
xonn2 on shunt vss vss sg13_hv_nmos w=2u l=0.6u ; low switching point
xonp1 onp selb vdd vdd sg13_hv_pmos w=2u l=0.5u ; low switching point
xonp2 on shunt onp vdd sg13_hv_pmos w=2u l=0.5u ; low switching point

* pad-side gate drivers
xpadpn padp on vss vss sg13_hv_nmos w=1u l=0.6u ; one PMOS switch gate, rated length
xpadpp padp on vdd vdd sg13_hv_pmos w=2u l=0.5u ; one PMOS switch gate, rated length
xpadnn padn padp vss vss sg13_hv_nmos w=1u l=0.6u ; one NMOS switch gate, rated length
xpadnp padn padp vdd vdd sg13_hv_pmos w=2u l=0.5u ; one NMOS switch gate, rated length

* mux-side gate drivers, NAND of on and padn
* The mux side closes after the pad side has charged the middle node, which the shunt
* left at 0 V, so that charge comes from the pad and not from the mux node.
xmuxpn1 muxp on muxpn vss sg13_hv_nmos w=2u l=0.6u ; series pair, twice the inverter width
xmuxpn2 muxpn padn vss vss sg13_hv_nmos w=2u l=0.6u ; series pair, twice the inverter width
xmuxpp1 muxp on vdd vdd sg13_hv_pmos w=2u l=0.5u ; parallel pair, inverter width, rated length
xmuxpp2 muxp padn vdd vdd sg13_hv_pmos w=2u l=0.5u ; parallel pair, inverter width, rated length
xmuxnn muxn muxp vss vss sg13_hv_nmos w=1u l=0.6u ; one NMOS switch gate, rated length
xmuxnp muxn muxp vdd vdd sg13_hv_pmos w=2u l=0.5u ; one NMOS switch gate, rated length

* pad-side switch
* Off, this NMOS sits at Vgs = 0 with the pad across it, so its width also sets leakage.
xpadn mid padn a vss sg13_hv_nmos w=14u l=0.6u ng=2 ; series on-resistance under 2 kOhm at ss, 3.0 V
xpadp mid padp a vdd sg13_hv_pmos w=5u l=0.5u ng=2 ; top of range, narrow for GIDL into the pad

* mux-side switch
xmuxn b muxn mid vss sg13_hv_nmos w=14u l=0.6u ng=2 ; series on-resistance under 2 kOhm at ss, 3.0 V
xmuxp b muxp mid vdd sg13_hv_pmos w=5u l=0.5u ng=2 ; top of range, small on the mux node

* shunt
xshunt mid shunt vss vss sg13_hv_nmos w=20u l=0.6u ng=4 ; holds mid near vss while 2.5 mA is drawn out of an off pad

.ends grovix_tgate
