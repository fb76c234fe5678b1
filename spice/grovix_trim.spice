* grovix_trim: offset trim, a sign bit and six binary-weighted sinks on one folding node
.subckt grovix_trim foldl foldr trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbt vbp enb vdd vss

* 40 mV across the replica's gates
XMdvp ga vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=4 ; 20 uA, twice the vbp diode
XRdv ga gb vss rppd w=2u l=15u ; 2 kOhm, tc1 of 170 ppm/K
XMdvn gb gb vss vss sg13_hv_nmos w=20u l=4u ng=4 ; puts the gates near the input's common mode

* Replica of the tail and input pair at one fortieth, with the well on its source.
* Its difference current is gm of the input pair times 40 mV over 40, so a trim code
* moves the input by a voltage that neither temperature nor process changes much.
* 40 mV against the pair's 1.4 mV of threshold mismatch keeps the LSB within about 4 %.
XMrt rs vbt vdd vdd sg13_hv_pmos w=2.5u l=2u ; 2.5 uA, the tail's L
XMra da ga rs rs sg13_hv_pmos w=10u l=2u ng=2 ; the input devices' current density; 2 um long for 20 um2
XMrb unit gb rs rs sg13_hv_pmos w=10u l=2u ng=2 ; the input devices' current density; 2 um long for 20 um2
XMrd da da da rs sg13_hv_pmos w=10u l=2u ng=2 ; end dummies of the ABBA row, off

* difference current into the unit diode
* about 1 uA at gm/I near 4.5/V: four 0.5/16 um fingers a side keep the pair's 1.8 mV
* of mismatch at about 1.3 % of the 0.6 uA difference
XMla da da vss vss sg13_hv_nmos w=2u l=16u ng=4 ; four unit-sized fingers, interleaved with XMlb
XMlb unit da vss vss sg13_hv_nmos w=2u l=16u ng=4 ; four unit-sized fingers, interleaved with XMla
XMdd vss da vss vss sg13_hv_nmos w=2u l=16u ng=4 ; end dummies of the mirror's fingers, two a row
XMu unit unit vss vss sg13_hv_nmos w=7u l=16u ng=14 ; fourteen unit fingers, about 45 nA each at tt

* magnitude, each bit a number of unit fingers switched at the drain, so every
* weight is an exact count of the unit. A unit finger is 0.5/16 um: at 45 nA it is
* strongly enough inverted (gm/I near 9/V) and large enough (8 um2) to match to about
* 2.2 %, so the step at code 31 to 32 has a sigma of about a fifth of an LSB. With vdsat
* near 0.2 V it keeps 20 mV (ss_cold) to 46 mV (ff_hot) of drain margin at code 63.
XMs0 n0 unit vss vss sg13_hv_nmos w=0.5u l=16u ; about 70 uV at the input at tt
XMs1 n1 unit vss vss sg13_hv_nmos w=1u l=16u ng=2
XMs2 n2 unit vss vss sg13_hv_nmos w=2u l=16u ng=4
XMs3 n3 unit vss vss sg13_hv_nmos w=4u l=16u ng=8
XMs4 n4 unit vss vss sg13_hv_nmos w=8u l=16u ng=16
XMs5 n5 unit vss vss sg13_hv_nmos w=16u l=16u ng=32
XMds vss unit vss vss sg13_hv_nmos w=2.5u l=16u ng=5 ; end dummies of the sink rows, and the one across from XMs0
* drain switches at the rated length; the largest carries 1.4 uA (1.7 uA at ss_cold)
XMb0 sum trim0 n0 vss sg13_hv_nmos w=1u l=0.6u
XMb1 sum trim1 n1 vss sg13_hv_nmos w=1u l=0.6u
XMb2 sum trim2 n2 vss sg13_hv_nmos w=1u l=0.6u
XMb3 sum trim3 n3 vss sg13_hv_nmos w=1u l=0.6u
XMb4 sum trim4 n4 vss sg13_hv_nmos w=1u l=0.6u
XMb5 sum trim5 n5 vss sg13_hv_nmos w=1u l=0.6u

* sign: current drawn from foldl raises out, from foldr lowers it
* rail-driven gates at the rated length; the sign switches carry at most about 3.4 uA
XMinvn signb trim6 vss vss sg13_hv_nmos w=1u l=0.6u
XMinvp signb trim6 vdd vdd sg13_hv_pmos w=2u l=0.5u
XMsl foldl signb sum vss sg13_hv_nmos w=1u l=0.6u
XMsr foldr trim6 sum vss sg13_hv_nmos w=1u l=0.6u

* power-down, small and rail-driven like the OTA's
XMoffrs rs enb vss vss sg13_hv_nmos w=2u l=0.6u
XMoffga ga enb vss vss sg13_hv_nmos w=2u l=0.6u
XMoffunit unit enb vss vss sg13_hv_nmos w=2u l=0.6u
.ends grovix_trim
