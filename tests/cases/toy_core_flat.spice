* Stand-in extraction of a core holding the toy OTA as xota, flat and renumbered
.subckt grovix_core inp inn out ibias en vdd vss
X0 xota_tail vbp vdd vdd sg13_hv_pmos w=10u l=2u
X1 out inn xota_tail vdd sg13_hv_pmos w=10u l=1u
X2 xota_tail inp xota_n1 vdd sg13_hv_pmos w=10u l=1u
X3 xota_n1 inp xota_tail vdd sg13_hv_pmos w=10u l=1u
X4 xota_tail vbp vdd vdd sg13_hv_pmos w=10u l=2u
X5 vss xota_n1 xota_n1 vss sg13_hv_nmos w=5u l=2u
X6 out xota_n1 vss vss sg13_hv_nmos w=5u l=2u
X7 xota_tail inn out vdd sg13_hv_pmos w=10u l=1u
X8 vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u
X9 vss vss vss vss sg13_hv_nmos w=5u l=2u
X10 out xbias_pd vss vss sg13_hv_nmos w=1u l=0.45u
.ends grovix_core
