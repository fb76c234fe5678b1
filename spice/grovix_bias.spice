* grovix_bias: bias lines for grovix_ota, all cut by en low
.subckt grovix_bias ibias en enb vbt vbp vcp vcn vdd vss

* enable inverter, also drives the OTA's power-down switches
* rail-driven gates: L at the kit's 3.3 V rating or longer
XMinvn enb en vss vss sg13_hv_nmos w=1u l=0.6u
XMinvp enb en vdd vdd sg13_hv_pmos w=2u l=0.5u

* reference diode and NMOS mirror
* 10 uA each, long L for matching and output resistance
XMref ibias ibias vss vss sg13_hv_nmos w=10u l=4u ng=2
XMnbp vbp ibias vss vss sg13_hv_nmos w=10u l=4u ng=2
XMnbt vbt ibias vss vss sg13_hv_nmos w=10u l=4u ng=2
XMncp vcp ibias vss vss sg13_hv_nmos w=10u l=4u ng=2

* PMOS diodes
* one fifth of the 50 uA PMOS sources, same L
XMdbp vbp vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2
* one tenth of the tail, same L
XMdbt vbt vbt vdd vdd sg13_hv_pmos w=10u l=2u ng=2
* copy of the vbp diode, feeds the vcn diode 10 uA
XMpcn vcn vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2

* wide-swing cascode gates
* long narrow PMOS diode, cascode body effect included: leaves the PMOS sources 0.3 V to 0.4 V above vdsat
XMdcp vcp vcp vdd vdd sg13_hv_pmos w=2u l=4u
* the technique: about one sixth of the bottom NMOS W/L scaled to its 10 uA, W/L 1.6
XMdcn vcn vcn vss vss sg13_hv_nmos w=4.8u l=3u

* power-down switches
* small, rail-driven: L at the kit's 3.3 V rating or longer
XMoffr ibias enb vss vss sg13_hv_nmos w=2u l=0.6u
XMoffn vcn enb vss vss sg13_hv_nmos w=2u l=0.6u
XMoffbp vbp en vdd vdd sg13_hv_pmos w=2u l=0.5u
XMoffbt vbt en vdd vdd sg13_hv_pmos w=2u l=0.5u
XMoffcp vcp en vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends grovix_bias
