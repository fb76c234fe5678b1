* grovix_trim: offset trim, a sign bit and six binary-weighted sinks on one folding node
.subckt grovix_trim foldl foldr trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbt vbp enb vdd vss

* 20 mV across the replica's gates
XMdvp ga vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 ; 10 uA, a copy of the vbp diode
XRdv ga gb vss rppd w=2u l=15u ; 2 kOhm, tc1 of 170 ppm/K
XMdvn gb gb vss vss sg13_hv_nmos w=10u l=4u ng=2 ; puts the gates near the input's common mode

* Replica of the tail and input pair at one twentieth, with the well on its source.
* Its difference current is gm of the input pair times 20 mV over 20, so a trim code
* moves the input by a voltage that neither temperature nor process changes much.
XMrt rs vbt vdd vdd sg13_hv_pmos w=5u l=2u ; 5 uA, the tail's L
XMra da ga rs rs sg13_hv_pmos w=10u l=1u ; the input devices' current density and L
XMrb unit gb rs rs sg13_hv_pmos w=10u l=1u ; the input devices' current density and L

* difference current into the unit diode
XMla da da vss vss sg13_hv_nmos w=10u l=4u ng=2 ; 2.5 uA, 4 um long because its mismatch adds straight to the 0.56 uA difference
XMlb unit da vss vss sg13_hv_nmos w=10u l=4u ng=2 ; 2.5 uA, 4 um long because its mismatch adds straight to the 0.56 uA difference
XMu unit unit vss vss sg13_hv_nmos w=10u l=4u ng=10 ; ten unit fingers, about 56 nA each at tt

* magnitude, each bit a number of unit fingers switched at the drain, so every
* weight is an exact count of the unit
XMs0 n0 unit vss vss sg13_hv_nmos w=1u l=4u ; 0.1 mV at the input at tt
XMs1 n1 unit vss vss sg13_hv_nmos w=2u l=4u ng=2
XMs2 n2 unit vss vss sg13_hv_nmos w=4u l=4u ng=4
XMs3 n3 unit vss vss sg13_hv_nmos w=8u l=4u ng=8
XMs4 n4 unit vss vss sg13_hv_nmos w=16u l=4u ng=16
XMs5 n5 unit vss vss sg13_hv_nmos w=32u l=4u ng=32
* drain switches at the rated length; the largest carries about 2 uA
XMb0 sum trim0 n0 vss sg13_hv_nmos w=1u l=0.6u
XMb1 sum trim1 n1 vss sg13_hv_nmos w=1u l=0.6u
XMb2 sum trim2 n2 vss sg13_hv_nmos w=1u l=0.6u
XMb3 sum trim3 n3 vss sg13_hv_nmos w=1u l=0.6u
XMb4 sum trim4 n4 vss sg13_hv_nmos w=1u l=0.6u
XMb5 sum trim5 n5 vss sg13_hv_nmos w=1u l=0.6u

* sign: current drawn from foldl raises out, from foldr lowers it
* rail-driven gates at the rated length; the sign switches carry at most about 3.5 uA
XMinvn signb trim6 vss vss sg13_hv_nmos w=1u l=0.6u
XMinvp signb trim6 vdd vdd sg13_hv_pmos w=2u l=0.5u
XMsl foldl signb sum vss sg13_hv_nmos w=1u l=0.6u
XMsr foldr trim6 sum vss sg13_hv_nmos w=1u l=0.6u

* power-down, small and rail-driven like the OTA's
XMoffrs rs enb vss vss sg13_hv_nmos w=2u l=0.6u
XMoffga ga enb vss vss sg13_hv_nmos w=2u l=0.6u
XMoffunit unit enb vss vss sg13_hv_nmos w=2u l=0.6u
.ends grovix_trim
