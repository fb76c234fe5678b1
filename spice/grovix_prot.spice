* Grovix secondary input protection

.subckt grovix_prot pad p vdd vss

* series resistor
xres pad p vss rppd w=3u l=5.5u ; 500 Ohm, wide for ESD current

* clamps
* They sit on p, behind the resistor, so the resistor limits their ESD current.
xclampn p vss vss vss sg13_hv_nmos w=10u l=1u ng=4 ; wide for clamp current, long for low subthreshold leakage
xclampp p vdd vdd vdd sg13_hv_pmos w=4u l=1u ng=2 ; narrow, GIDL at 85 C sets its leakage

* diode to vdd for current pushed into the pad
* The hv MOS junctions of the kit conduct too little forward current to hold p near
* vdd at 2.5 mA. The emitter-base junction of the vertical PNP does: emitter p, base
* vdd (its n-well), collector vss (the substrate).
xdiodep vss vdd p pnpMPA a=50p p=30u ; 0.80 V to 0.96 V above vdd at 2.5 mA, a few pA reverse at 85 C

* active clamp to vss for current drawn out of the pad
* A grounded-gate NMOS wide enough to hold p within 1 V of vss at 2.5 mA leaks over
* 100 pA at 85 C. Here a small sense NMOS sees p fall below vss, pulls sense low
* against a weak pull-up, and the inverter turns on a wide NMOS from p to vss.
* With p at or above vss the wide NMOS sits at Vgs = 0.
xsense sense vss p vss sg13_hv_nmos w=1u l=1u ; turns on once p is a threshold below vss
xpull sense vss vdd vdd sg13_hv_pmos w=1u l=8u ; weak pull-up, 7 uA to 17 uA against the sense NMOS
xinvn gate sense vss vss sg13_hv_nmos w=1u l=0.6u ; inverter, rated length
xinvp gate sense vdd vdd sg13_hv_pmos w=2u l=0.5u ; inverter, rated length
xactive p gate vss vss sg13_hv_nmos w=10u l=0.6u ng=2 ; holds p within 0.77 V of vss at 2.5 mA

.ends grovix_prot
