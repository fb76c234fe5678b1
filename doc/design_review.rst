Design review
=============

Before any design work, the plan of Grovix went through a design review that had only the requirements and the plan to go on. Each finding is a concrete case worked through the plan, and only faults that could be shown were kept. A second reading of the plan added R8. The table keeps each fault, what was changed, and the test or run that covers it now.

Unless a row says otherwise, the figures of this first table come from the run of ``signoff run signoff/grovix.toml`` on the first cut (schematic netlists, single transmission-gate switches), at the corners tt, ss_cold, ss_hot and ff_hot. The later tables name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A vcn diode sized at one fifth of the bottom NMOS W/L but carrying 10 uA against their larger current runs at a fraction of their current density. The folding nodes then sit near 20 mV, the bottom pair is in deep triode at every corner and the gain collapses.
     - serious
     - The one-fifth rule is applied at equal current density. The diode is 4.8/3 um at 10 uA against 300/3 um at 100 uA, about 1/6 of the scaled W/L.
     - The planted fault ``tests/faults/vcn_diode_unscaled.patch`` (W 60 um) is caught by the saturation row, at -694 mV (ss_hot) and below zero at all four corners. ota_ac prints the folding-node voltages at each input and corner, 220 mV to 273 mV.
   * - R2
     - The bottom headroom was budgeted at the cold corner, where overdrives are smallest. At 85 C with the output at 0.5 V the NMOS cascode leaves saturation and the gain at the bottom of the range drops near 50 dB.
     - serious
     - The bottom stack is sized at ss_hot with the output at 0.5 V. The corner ss_hot is among the locked corners.
     - sat: 75.7 mV at ss_hot and 71.1 mV at ff_hot, the least margin in the bottom NMOS at 0.5 V. ota_ac gain at 0.5 V: 67.7 dB at ss_hot and 68.2 dB at ff_hot. follower, whose worst window includes the lowest one: 0.033 % at ss_hot and 0.032 % at ff_hot.
   * - R3
     - The NMOS cascode's body effect is about 80 mV, not the 40 mV first assumed, which leaves the bottom device 5 mV to 15 mV of margin at ss_cold.
     - minor
     - The vcn diode's overdrive covers it. It is sized by simulation at all four corners.
     - sat at every corner: the least margin is 70.3 mV (tt).
   * - R4
     - A PMOS cascode whose well is on vdd sits about 0.18 V higher in threshold, and a vcp diode sized without it pushes the PMOS sources toward triode at ss_cold.
     - minor
     - The vcp diode (2/4 um at 10 uA, well on vdd) includes the body effect of the cascodes.
     - sat sweeps the input up to VDD-1.4 V at ss_cold and finds no device below 71.5 mV there.
   * - R5
     - An open-loop bench with a stiff source and a grounded inn misses the inn gate load on out and the feedback through the input pair onto the mux node, so it reads the bandwidth high and the phase margin 5 to 7 degrees high.
     - minor
     - ota_ac feeds inp through the channel's own source network and cuts the follower at inn with a Tian probe.
     - ota_ac at ss_cold gives 65.3 deg. The small_step bench, run alone with ``signoff sim signoff/grovix.toml small_step --corner ss_cold``, gives 3.59 % overshoot for a 10 mV step, which a second-order loop shows at about 66 deg.
   * - R6
     - ngspice reports the current delivered by a supply as negative, and a lone maximum is not met by a negative figure. Leakage can flow either way.
     - minor
     - idd prints the current drawn from vdd as a positive number. leak prints the largest magnitude over both signs and both ends of the range.
     - idd: 242.3 uA at tt. leak at ff_hot, 85 C: 43.1 pA, and the signed current it also prints (off_low_pad1_pa, -43.1 pA) shows that it flows out of the pad.
   * - R7
     - At VDD = 3.6 V the rail-driven gates see 3.6 V, above the kit's 3.3 V rating, which holds only for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more.
     - minor
     - Every rail-driven device (switches, inverters, power-down devices) has at least those lengths. The datasheet will state that 3.6 V is above the rating.
     - ``make listing`` lists every device's largest gate-source, gate-drain and drain-source voltage at ff_hot (see M2 and V3 below). Every rail-driven gate sees 3.6 V there. The datasheet statement is on the open list.
   * - R8
     - The start-up row passes a channel that ignores en, since its output is already settled when en rises, and also one that never starts, since an output stuck at 0 V never leaves its band. No bench looked at the disabled state.
     - serious
     - wake holds en low for 2 us first. Its post script measures the vdd current and the output while en is low and the final output against the 1.0 V source. Three rows of the project's own bound them at 1 uA, 50 mV and 10 mV, and an output that never steps has no start-up time, so its row fails.
     - The planted fault ``tests/faults/enable_ignored.patch``, which puts the power-down gates on their off rails, is caught by the off-current row at 244 uA (ff_hot). The stuck output is a pytest case of the post script.

Review of the first cut
-----------------------

The first cut, with every row met on the schematic at the four corners, was read and simulated in a copy of the project by a reviewer who had no part in it. The repairs below changed the mux switch, the benches and the layout flow. Figures marked CI come from the run of the three configurations named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Channel 0 selected at 1.0 V and off pad 1 driven through its 1 kOhm to -0.5 V. The secondary clamps hold p1 only at about -0.47 V, where the off NMOS switch conducts out of the mux node, and out moves by 8.1 mV at tt and 25 mV at ff_hot. Above VDD the off PMOS switch does the same.
     - serious
     - Each channel is a T switch. The middle node between two transmission gates is shunted to vss while the channel is off, so the injected current flows into the shunt.
     - The overdrive bench and its own row, at most 0.4 mV at every corner (CI). The shift stays below 1 uV at every corner (2.8e-5 mV printed at ff_hot, under the simulator's voltage tolerance), against 8.4 mV (tt) and 25 mV (ff_hot) for the first cut.
   * - S2
     - Once grovix_core is drawn, its extracted netlist is flat and renumbered, so the saturation bench could not find grovix_ota, and ota_ac probed folding nodes that only a label keeps.
     - serious
     - bench/sat.py finds every extracted finger of the OTA's signal path by its terminal nets. The folding nodes are labelled in the layout's top cell as xota_foldl and xota_foldr.
     - sat and ota_ac at every corner on the extracted core (CI): least margin 68.4 mV (fs_cold_3v0), folding nodes printed at each input. The saturation row is also judged on the schematic core in ``signoff/grovix_schematic.toml``, and the layout fault is caught by lvs.
   * - M1
     - Two selects high at once for 200 ns short two pads through about 3.6 kOhm.
     - minor
     - The selects are static. The datasheet states that they must never overlap, with the figures of the overlap testbench.
     - ``make notes`` at the four locked corners, outside CI, extracted core. Holding sel1 beside sel0 for 200 ns with the sources at 0.55 V and 1.55 V raised pad in0 by 225 mV to 272 mV (to 0.82 V at ff_hot), and out recovered to within 0.1 mV about 100 ns after sel1 fell.
   * - M2
     - With en low, vcp is pulled to vdd while out can sit at 0 V, so XMpcr sees 3.6 V from gate to drain at VDD 3.6 V.
     - minor
     - The voltage listing covers every device's largest gate-source, gate-drain and drain-source voltage in both en states.
     - ``make listing`` at ff_hot, outside CI. With en low and out at 0 V, xmpcr sees 3.60 V from gate to drain.
   * - M3
     - With en low the output follows input moves through the input pair's gate capacitance and then droops by 1 mV to 2 mV per us.
     - minor
     - The datasheet states the disabled output as undriven, with the figures of the undriven testbench.
     - ``make notes`` at the four locked corners, outside CI, extracted core. Out fell by 21 mV to 24 mV once en fell, a 0.45 V input drop moved it by 19 mV to 21 mV more, and it then drifted by 1.2 mV/us to 2.2 mV/us as the floating tail ran down.

Review of the changed plan
--------------------------

The plan for the T switch, the overdrive row, the layout and the schematic configuration was reviewed in the same way before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - Calling the overdrive figure the output's error, as the offset and wake benches use the word, would fail a channel with 0.5 mV of ordinary offset and a perfect T switch at every corner.
     - serious
     - The overdrive bench prints the shift of out, with pad 1 at -0.5 V and at VDD+0.5 V, each against out with pad 1 at 1.0 V, in one deck. The row holds the larger magnitude. out minus source is printed beside it with no row.
     - overdrive at every corner (CI), which prints out minus source beside the shift (-0.08 mV at worst) with no row.
   * - V2
     - With plain inverters the switches start to conduct before the shunt opens on a select edge, so the pad and the mux node briefly discharge into vss, and the middle node starts a channel change at 0 V.
     - minor
     - The shunt gate is a NOR of sel and both NMOS switch gates, and the switch enable a NOR of the inverted select and the shunt gate, so the shunt opens before either switch closes and closes only after both have opened. The pad side closes before the mux side, so the middle node charges from the pad.
     - scan prints the largest dip of out at a channel change, dip_mv (CI, no row): 8.9 mV to 12.2 mV, about 1 ns long. It is charge from the opening channel onto the mux node, and the datasheet will state it.
   * - V3
     - At VDD+0.5 V on an off pad, the pad-side devices of the T switch hold about 4.07 V, above the kit's 3.3 V rating.
     - minor
     - The voltage listing includes both overdrive operating points, and the datasheet will state pad overdrive as an absolute-maximum condition.
     - ``make listing`` at ff_hot: 4.08 V on xprot1.xclampn and xch1.xpadn, 4.07 V on xprot1.xclampp and xch1.xpadp.
   * - V4
     - Once the channel's configuration takes grovix_core from its layout, the schematic core is no longer simulated in CI, while the specification holds saturation on both and offset on the schematic.
     - minor
     - ``signoff/grovix_schematic.toml`` lists grovix_core without its layout and judges saturation at every corner and offset under mismatch.
     - ``signoff run signoff/grovix_schematic.toml`` in CI.

Review of the macro stage
-------------------------

The plan for the drawn macro, the hardened inputs and the defined power-down was reviewed before it was built. W1 and W3 belong to the bypass and trim modes, which came in the next stage. Figures marked CI come from the runs of ``make signoff`` at commit 2d40feb for W2, and from the clean-clone run of ``.ci/run`` at commit a88d733 for W1 and W3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - A sign bit and five magnitude bits with a fixed LSB current cannot meet both trim rows. The output shift per uA drawn from a folding node runs from 1.35 mV (ff_cold_3v6) to 1.88 mV (ss_hot), so an LSB held to 0.15 mV at ss_hot reaches only 3.33 mV with 31 steps at ff_cold_3v6, against the 3.5 mV range. The same gm ratio moves a fixed-current trim by +12 % at 85 C and -15 % at -40 C.
     - serious
     - A sign bit and six magnitude bits (trim0..trim6) in grovix_trim. The LSB current comes from a replica of the tail and input pair at one twentieth, with 20 mV across its gates, so it follows the pair's gm over process and temperature. The LSB at the input is 93.5 uV (ff_hot) to 110.9 uV (ss_hot). The replica later moved to one fortieth with 40 mV across its gates, and the LSB to about 70 uV (L5 below).
     - The trim_step bench at every corner with the rows trim_step (0.15 mV) and trim_range (3.5 mV): 0.111 mV at ss_hot and 5.89 mV at ff_hot (CI), and 0.112 mV at ss_hot_3v6 and 5.59 mV at ff_cold_3v6 at the crossings (``make crossings`` at commit a88d733). The trim_search bench over the offset bench's 30 samples at tt, with the same codes at -40 C and 85 C in the same run: residual -0.089 mV to 0.094 mV (0.2 mV), -0.100 mV to 0.126 mV cold and -0.112 mV to 0.092 mV hot (0.5 mV), against -2.62 mV to 2.78 mV untrimmed (CI). The planted fault ``tests/faults/trim_bits_crossed.patch`` swaps the sinks of trim4 and trim5 and is caught by trim_step in ``signoff/grovix_schematic.toml``.
   * - W3
     - In bypass the path is the source, the rppd, the T switch and the bypass switch. The first three reach 7.5 kOhm at 2.0 V (ss_hot, VDD 3.0 V), where both halves of each transmission gate are weak, and a bypass switch of the mux gate's size would take a 1 V step near the 400 ns row.
     - minor
     - The bypass switch, 10/0.6 um NMOS beside 24/0.5 um PMOS, measures 0.68 kOhm at worst (ss_hot) over 0 V to VDD, against a budget of 1.8 kOhm. The bypass_settle bench finds the path's resistance peak at each corner with 10 uA drawn from out, and ends one step there.
     - The row bypass_on_resistance of ``signoff/grovix_bypass.toml`` (1.8 kOhm, CI). bypass_settle at every corner with its row at 400 ns: the peak lies at 2.06 V at ss_hot, where the path reaches 8.18 kOhm and the step settles in 369.6 ns (CI), and at the crossings it settles in 315.8 ns at fs_hot_3v0 and 307.2 ns at sf_hot_3v0 (``make crossings`` at commit a88d733).
   * - W2
     - At +2.5 mA into an off pad with the secondary alone, the 4/1 um gate-tied PMOS clamp let the protection node rise to 5.29 V (tt) and 5.51 V (ff_hot, 3.6 V), which put 5.3 V to 5.5 V across the pad-side NMOS switch and the grounded-gate clamp, while the output moved by under 1 uV. A row on the shift alone would have signed off a condition far beyond the devices' rating.
     - serious
     - A vertical PNP (pnpMPA, emitter on the protection node, base on vdd) takes current pushed into the pad, and an active NMOS clamp takes current drawn out of it. The T switch's shunt is 20/0.6 um, sized so that the switch holds the mux node with its pad side at the clamp row's limit.
     - The inject bench with its rows clamp_node (1.0 V) and injection_shift (0.25 mV) at every corner (CI): the node stays 0.70 V to 0.76 V below vss and 0.80 V to 0.96 V above vdd (0.955 V at ss_cold), and out moves by under 1 uV. The tgate_hold bench and its row injection_hold hold the T switch at the clamp limit (0.36 uV at ff_hot), and the planted fault ``tests/faults/shunt_first_cut.patch`` is caught there. ``make listing`` lists the device voltages at both injection points, 4.39 V at most at ff_hot.

Review of the macro stage as built
----------------------------------

The macro stage as built (commit 13a2d40) was reviewed, with four findings. B1, B3 and B4 are mended, and B2 (the clamp node's 45 mV of margin at ss_cold) stays a stated margin. Figures marked CI come from the clean-clone run of ``.ci/run`` at commit 0a15732.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - With 2.5 mA drawn out of off pad 1, its protection node sits 0.70 V to 0.76 V below vss, so the drains of the NMOS clamps and of the sense NMOS are forward-biased and inject electrons into the substrate. The rows alternate in mirror image, so the clamp groups of channels 1 and 2 (3 and 4, 5 and 6) face each other across one vss rail, in rings of substrate ties, which do not collect electrons. One microampere collected by a selected neighbour moves it by about 1.5 mV. The simulator has no substrate, so injection_shift cannot see this.
     - serious
     - An n-well ring on vdd, with an n-tie along it, closed on four sides around the NMOS group and outside its substrate-tie ring, which is now closed on four sides too. The protection grew from 27.0 um to 29.9 um wide.
     - The row nmos_in_nwell_ring of ``signoff/grovix_prot.toml`` on bench/guards.py: every N+ area of the cell inside a closed n-well ring that holds a tie on vdd (4 of 4, CI). Its pytest cases give it a closed ring, a ring with a gap, a ring tied to vss and a ring with no tie. drc and lvs clean, pad leakage 53.3 pA at ff_hot as before (CI).
   * - B2
     - The clamp_node row allows 1.0 V beyond the rail, and the worst figure is 0.955 V at ss_cold, 45 mV of margin against a row that stands for the devices' rating.
     - minor
     - None. The node falls only about 47 mV per decade of PNP emitter area (X2 below), so the row stays at 1.0 V and the margin is stated.
     - The inject bench at every corner (CI), the margin stated in the README.
   * - B3
     - The LEF gave every pin DIRECTION INOUT and USE SIGNAL, so a placer saw the pads, ibias and out as ordinary signals and sel and en without a direction.
     - minor
     - in*, sel*, en and ibias DIRECTION INPUT, out OUTPUT, in*, ibias and out USE ANALOG, vdd USE POWER and vss USE GROUND, from layout/lef.py.
     - signoff's lef check does not read DIRECTION or USE: a LEF with out as INPUT SIGNAL and vdd as SIGNAL passed it. This stands as a tool row in signoff/pending, and the row lef_pin_kinds of ``signoff/grovix_macro.toml`` (bench/lef_pins.py) reads every pin of the written LEF against the netlist's ports and the table above (0 wrong of 21, CI). Its pytest cases give it a right abstract, one with two wrong pins and three unreadable ones.
   * - B4
     - CI grew from 324 s to 12 min 48 s on a clean clone in the review's run, and to 25 min in this project's run of commit 205a1d8. The OTA's operating point took about 490 Newton iterations of dynamic gmin stepping at every corner, and the extracted ota_ac deck's operating point alone took 52 s at ss_cold.
     - serious
     - The whole-channel benches and ota_ac start their operating points from nodesets (16 to 21 iterations on the channel at every corner), the transient benches let the solver choose its step under a cap of 2 ns (10 ns in the scan), ota_ac runs on the KLU solver, and `make test` runs the six configurations side by side.
     - ``.ci/run`` on a clean clone of commit 02d1130: 2 min 24 s on 8 cores, and of commit 0a15732, with the guards and the LEF row: 3 min 21 s, every configuration SIGNOFF PASS. A pytest case checks that every nodeset names a net of the schematic hierarchy.

Review of the sixteen-channel plan
----------------------------------

The plan for grovix16 and the repairs above were reviewed before they were built. X3 and X6 belong to the repairs and are mended, and X1, X4 and X5 belong to grovix16, which is now built. X2 is B2 above. Figures marked CI come from the runs of ``.ci/run`` on a clean clone of commit 4f82944.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - A scan of sixteen 1 us slots at a 1 ns step has twice the time points of grovix's scan on a macro of 861 extracted devices against 493, about 3.5 times its 87 s to 165 s a corner (estimate), in one single-threaded run that adds close to 10 min to a CI whose configurations run one after another.
     - serious
     - The configurations run side by side. The scan of grovix16 is one command bench, bench/scan16.py, that writes four decks of four slots and runs them side by side, one ngspice with one thread each, and adds up the channels that pass. Each deck starts from bench/start16.inc with its first channel closed (37 Newton iterations to the operating point at ss_cold, in a rerun with rusage of the deck of channels 8 to 11 from a run of signoff/grovix16.toml made while building it, with the nodesets of commit 4f82944, and the same with that channel's middle-node nodeset left out). grovix16 runs at a lower priority, because its scan starts sixteen simulations at once and the channel's configuration is the longest.
     - The row function16 of ``signoff/grovix16.toml``: 16 channels at every corner (CI). The four decks of a corner took 118 s to 135 s each while the other configurations ran beside them. ``.ci/run`` on a clean clone of commit 4f82944, with grovix16 at normal priority: 8 min 36 s on 8 cores (63 min of CPU time), and of commit 5127144, with grovix16 at the lower priority: 7 min 49 s (58 min of CPU time), every configuration SIGNOFF PASS in both. Its pytest cases count a channel off its pad and refuse a record cut short.
   * - X4
     - An injection row at the seam between the two columns describes a case that neither the floorplan (the columns stand 92 um apart across the core) nor the simulator (capacitance-only extraction, no substrate) has, so it cannot fail for the reason it gives.
     - minor
     - No injection row on grovix16. The datasheet states that substrate coupling is not simulated, and grovix's rows hold the electrical case.
     - None needed. The injection rows of ``signoff/grovix.toml`` run on the same leaves (CI).
   * - X5
     - The core brings inp out on its left edge, so the right column's mux lane must cross the 92 um core or run around it, and its farthest channel has about 100 um more mux wire than any channel of grovix.
     - minor
     - The right column's mux lane reaches the left one on Metal4 straight across the core, level with its inp (97 um). The core uses Metal1 to Metal3 alone. The farthest channel is channel 8, at the foot of the right column, 137 um down its lane from the crossing.
     - The row settle_far of ``signoff/grovix16.toml`` on channel 8 at every corner: 163.5 ns at ss_hot, within 0.5 ns of channel 0 of grovix at every corner, with 325 fF of wiring on the mux node against 195 fF (CI). drc, lvs and the LEF check clean, and lvs catches the right column's selects crossed.
   * - X3
     - In grovix_tgate the pad-side and mux-side halves shared their middle stripe, so the diffusion on a sat 1.96 um (NMOS) and 1.76 um (PMOS) from the diffusion on b with no tie between them, and the two PMOS shared one n-well. At +2.5 mA the pad-side PMOS drain is forward-biased into that well, and at -2.5 mA the pad-side NMOS drain injects into the substrate. The ring around the protection's clamps guards neither.
     - serious
     - The pad-side NMOS stands alone at the left edge with a substrate-tie stripe between it and the mux-side NMOS, and the pad-side PMOS sits in an n-well of its own inside an n-tie ring closed on four sides. a and b share no diffusion, and mid stays on the outer stripes of each switch. The T switch grew from 25.7 um to 27.4 um wide.
     - The row pad_mux_tie of ``signoff/grovix_tgate.toml`` on bench/guards.py: every straight line from a diffusion on a to one on b crosses a tie (4 pairs, none open, 3.28 um apart at least, CI). Its pytest cases give it a T switch with the tie stripe, one without it and one whose stripe is too short to stop a diagonal line. drc and lvs clean, on-resistance 1.70 kOhm at ss_hot (CI), and lvs still catches the shunt drawn onto the pad side.
   * - X6
     - The LEF repair left out trim0..trim6 and gave ibias no direction.
     - minor
     - ibias DIRECTION INPUT and USE ANALOG, and byp and trim0..trim6 DIRECTION INPUT and USE SIGNAL since they came in.
     - As B3, with the row lef_pin_kinds reading every pin of the macro, byp and trim0..trim6 among them (CI).

Review of the bypass and trim modes as built
--------------------------------------------

The bypass and trim modes and the guards as built (commit b6c20d2) were reviewed, with eight findings. L1 and L2 belong to stage 7, a buffer that stays stable while the ADC's sampler is open, which is not built yet. L3 to L8 are mended. Figures marked CI come from the runs of ``.ci/run`` on a clean clone of commit cbd24c7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L5
     - The trim rows were judged at the corners without mismatch, where a binary DAC is uniform by construction, and the step figure was the largest magnitude, so a step that went backwards passed. Over 30 mismatch samples at tt the largest step reached 0.20 mV to 0.22 mV (7 of 30 schematic samples above 0.15 mV), the smallest was 0.001 mV in one sample, and the LSB spread from 74 uV to 123 uV. Causes: 1/4 um sink fingers at about 56 nA, a replica pair with 20 mV across its gates in one diffusion without dummies, and a difference mirror side by side.
     - serious
     - Unit fingers of 0.5/16 um (about 2.2 % a finger) standing upright in two point-symmetric rows; 40 mV across a replica at one fortieth, drawn ABBA between dummies; its mirror of 0.5/16 um fingers interleaved between dummies; the LSB at about 70 uV. The step is signed from each code to the next one up. trim_step takes eighth steps at reltol 1e-5, since at 1e-4 a point can be off by more than a step (Design failures, Trim under mismatch).
     - The rows trim_step_mismatch, trim_monotonic_mismatch and trim_range_mismatch in ``signoff/grovix.toml`` (extracted core) and ``signoff/grovix_schematic.toml``, each sample held: largest step 0.092 mV and 0.107 mV (0.15 mV), smallest 0.047 mV and 0.048 mV (above 0), range 4.17 mV and 4.13 mV (3.5 mV), LSB 66.3 uV to 77.3 uV on the extracted core. At the corners trim_step 0.078 mV (ss_hot), trim_monotonic 0.065 mV and trim_range 4.12 mV (ff_hot). trim_residual -0.062 mV to 0.061 mV (CI). ``tests/faults/trim_bits_crossed.patch`` is still caught by trim_step, 1.32 mV at ss_hot (CI).
   * - L6
     - The README called the sink rows point-symmetric, but row 3 was AUBA and row 5 ABEA, and the least significant finger sat at the left end of the centre row. A net on two stripes of one strip got two Metal2 track slots.
     - minor
     - The new array's lower row is its upper row turned by 180 degrees, with a dummy across from the least significant finger, so every bit, the unit diode and the mirror are point-symmetric about the array's centre. layout/grovix_core.py takes each strip's nets once. The README says what is drawn.
     - tests/test_trim_array.py: every finger of the schematic drawn on its plate, the rows point-symmetric, each bit centred, and a strip with a net on two stripes no taller than one with it on one (the old code fails the last). drc and lvs of ``signoff/grovix_core.toml``, latchup tie distance 17.1 um (CI).
   * - L3
     - The trim is found at 1.0 V, and the systematic offset over the range moves the trimmed channel by about +0.1 mV at 0.5 V and -0.14 mV at VDD-1.4 V. The datasheet gave the trimmed figure at 1.0 V alone.
     - minor
     - trim_search measures the code found at 0.5 V and at VDD-1.4 V as well, and the datasheet's trim section states all three.
     - trim_search over 30 samples at tt on the extracted macro, mean minus and plus 3 sigma: -0.062 mV to 0.061 mV at 1.0 V, 0.047 mV to 0.171 mV at 0.5 V and -0.201 mV to -0.078 mV at VDD-1.4 V (CI). The last two have no row.
   * - L4
     - The voltage listing behind the ratings was from before the bypass switch and the trim, and ``make listing`` no longer ran: the bench connected 21 nets to a macro of 29 ports.
     - minor
     - bench/listing.py drives byp and the trim pins, and adds the states bypass (byp and en high, the source from 0 V to VDD, the off pads at either rail) and trim (codes 63 and -63 over the input range). The datasheet's ratings say what they found.
     - ``make listing`` at ff_hot on the tree of commit cbd24c7: 349 devices; nothing above VDD in bypass or at the trim's end codes, and the trim's switches at 3.35 V from gate to source. tests/test_listing.py holds the bench on a toy macro with every state, and the decoding of a code into the trim pins.
   * - L7
     - bypass_mode printed an entering time of 0 when out never left the 1 mV band after byp rose, so a switch that never closed, with out held on 5 pF, would have passed.
     - minor
     - No entering time unless out first leaves the band, so that the row fails as unmeasured.
     - The pytest case test_mode_out_never_leaving_the_band in tests/test_step.py. bypass_enter 97.9 ns at ss_hot (CI), where out leaves the band as the core turns off.
   * - L8
     - bypass_static swept 0.05 V to VDD-0.05 V against a claimed 0 V to VDD.
     - minor
     - The sweep runs from 0 V, with an operating point at VDD itself.
     - bypass_static_error at every corner: 3.7 uV at ff_hot (CI).
