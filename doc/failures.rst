Design failures
===============

Each failure met while building Grovix, with its cause and the fix. The sizes named are in the subcircuits under spice/. The first-cut figures of the first three notes came from a scratch bench of grovix_core alone, fed from an ideal source and cut at inn by the same Tian probe as ota_ac, which is not kept in the repository. The figures after each fix come from the ``signoff run`` named in the README.

Gain at the bottom of the input range
-------------------------------------

The first cut followed the plan's currents: 100 uA in each PMOS source and 150 uA in each bottom NMOS (200/2 um), with NMOS cascodes of 200/1 um. At 0.5 V input the loop gain was 57.2 dB at ss_hot, 58.2 dB at ff_hot and 60.9 dB at tt, below the 62 dB row. The operating point showed why. With about 0.25 V for the bottom device and 0.25 V for the cascode, the bottom NMOS had 70 mV to 100 mV above vdsat, where its output resistance was only 30 kOhm to 40 kOhm. The NMOS side's output resistance, about 1 MOhm at 0.5 V, set the gain, while the PMOS side gave several hundred MOhm.

We halved the current in the PMOS sources to 50 uA, so the bottom NMOS carries 100 uA and the cascodes 50 uA. Lower current lowers vdsat and raises the output resistance of both. The bottom NMOS became 300/3 um, which also keeps about the plan's 860 um2 of gate area for offset. The gain at 0.5 V is now 67.7 dB at ss_hot, the slew rate up is 50 uA into 5.4 pF, and the supply current fell from about 340 uA to 242 uA.

Cascode margin at ss_hot
------------------------

With a vcn diode of 3/3 um, the first cut left the output-side NMOS cascode only 24 mV above vdsat at ss_hot with the output at 0.5 V, while the bottom NMOS had about 110 mV. The diode set the folding nodes too high for the hot corner. Widening the diode moved the folding nodes down by about 30 mV and shared the headroom more evenly. After the current change above, the diode is 4.8/3 um and the least margin at any corner is 70 mV.

Phase margin with large cascodes
--------------------------------

NMOS cascodes of 300/2 um gave the lowest vdsat but put about 1.2 pF of gate capacitance on each folding node. The phase margin fell to 61 deg at ss_cold in the scratch bench, with the channel's own loading still to come. Cascodes of 200/1 um have a similar vdsat at 50 uA and a third of the capacitance, and the margin rose to 65.3 deg with the full channel (ss_cold).

Bench faults
------------

- The scan bench counted no channel at first, although every output was within 0.2 mV of its pad. In ngspice's control language ``<`` redirects input, so the comparison never ran. The bench uses ``lt``.
- The leak bench failed with "no assignment found" because a vector made after one operating point is not visible after the next one, which opens a new plot. Values that must survive are kept in ``set`` variables.
- The wake post script first exited with an error whenever one of its checks missed. signoff then voided the run, so the planted enable fault showed as a crash and not as a caught failure. The script now prints every figure it measured and withholds only the start-up time, and it exits with an error only when the record can't be read.

Overdrive of an off pad
-----------------------

The first cut used one transmission gate a channel. With channel 0 at 1.0 V and off pad 1 driven through its 1 kOhm past a rail, the secondary clamps held p1 only at about -0.47 V (ff_hot), where the off NMOS switch conducted out of the mux node. The output moved as follows (overdrive bench on the first cut, larger of the two rails):

======== ========== ============================
corner   shift      pad current at -0.5 V
======== ========== ============================
tt       8.36 mV    -8.3 uA
ss_cold  1.51 mV    -0.75 uA
ss_hot   10.47 mV   -9.7 uA
ff_hot   25.01 mV   -23.8 uA
======== ========== ============================

Each channel is now a T switch whose middle node is shunted to vss while the channel is off (2/0.6 um NMOS, which holds that node within about 17 mV of vss at ff_hot). The shift fell below 1 uV at every corner (see the last section for how it is measured). Getting the T switch right took four more steps:

- With plain inverters driving the shunt and the switches, the shunt gate rose 0.04 ns before the NMOS switch gate had fallen on a deselect (tt), so pad and mux node briefly discharged into vss. The shunt gate is now a NOR of sel and both NMOS switch gates, and the switch enable a NOR of the inverted select and the shunt gate.
- A weak pull-up on the switch enable left the mux node floating for about 3 ns between two channels, and out dipped by 20 mV (tt). The enable got a low switching point, and the pad side now closes before the mux side, so the middle node charges from the pad.
- With 10 um NMOS switches, two of them in series reached 2.24 kOhm at ss_hot with a 1.6 V input, over the 2 kOhm budget. They are 14 um wide now, 1.70 kOhm at ss_hot.
- With the shunt gate's PMOS stack at L of 2 um, the operating point needed source stepping at tt and ff_hot in every bench. At 1.5 um every run converged directly. L of 0.5 um failed at ss_hot. We found no structural cause and treat it as solver sensitivity.

The dip of out at a channel change remains, 9 mV to 12 mV for about 1 ns in the scan bench, mostly charge from the opening channel's NMOS onto the mux node. It has no row and will be stated in the datasheet.

A wake run at the crossing fs_cold_3v0 once found no operating point with en low, with an earlier T switch whose enable PMOS were 1/2 um. With the present sizes it starts and settles there.

Drawing and extracting grovix_core
----------------------------------

- lvs refused the first schematic of grovix_core because it still held the cparasitic wire loads, which are ideal elements with nothing drawn for them. The drawn cell now gets its wire capacitance from extraction, so grovix_core and grovix_ota lost those loads.
- ota_ac printed no folding-node voltage on the extracted core, and every row of the bench went unmeasured (RHS v(xlowv.xcore.xota.foldl) invalid). The core sat inside a subcircuit of the bench, where signoff does not rename the probes of a flat extraction. The cores are now top-level instances of the deck, so v(xcorelowv.xota.foldl) reaches the folding node on the schematic and on the extraction alike. The folding nodes are also labelled on Metal2 in the top cell, so the probes hold under a layout fault.
- bench/sat.py looked for a subcircuit grovix_ota, which the flat extraction no longer has. It now takes the signal-path devices from the schematic of grovix_ota and finds every extracted finger by its terminal nets, through the pins of the xota instance in grovix_core. It also included spice/grovix_core.spice after the extracted cell. ngspice kept the first definition and only warned, so the margin was right by luck. Levels that the netlist already defines are now left out.
- The layout rules bench was first refused by signoff, which voids a command bench that never reads $SIGNOFF_NETLIST. The bench now also checks that the netlist defines the measured top cell and that every port of it has a label in the GDS.
- Once signoff/grovix.toml took grovix_core from its layout, both planted circuit faults went uncaught there ("no item of spec:saturation went from pass to fail"), because they patch the core's schematic and the run simulates the extraction. They are now planted in signoff/grovix_schematic.toml, which simulates the schematic core and has the wake bench with an off-current row for the enable fault. A slip in the core's schematic is also caught by lvs in signoff/grovix_core.toml.

Bench figures found wrong on review
-----------------------------------

- The overdrive bench copied the reference output into a control variable, which ngspice writes with six significant digits, so about 1 uV at out. The shift it printed (0.00044 mV at worst) was that rounding and not the shift. The bench now subtracts the operating-point plots directly, at full precision. The true shift is far below 1 uV, under the simulator's default voltage tolerance, so the printed value is a bound rather than a measurement.
- The wake post script ended its off-current window where en had made 10 % of its swing. The gate charge of the en edge flows back into vdd from the very start of the ramp, about 40 uA, and it entered the 500 ns mean, so the off current read 14.9 nA at tt against a true 2.7 nA. The window now ends at 0.1 % of the swing, and a pytest case with a charged edge holds it there.
- At the crossing fs_cold_3v0 the wake bench's operating point with en low failed, ngspice fell back to a transient operating point that ignored ``.ic v(out)=0``, and out started at 55.5 mV, which missed the 50 mV row. Most OTA nodes hang between off devices when en is low, and at -40 C their leakage is too small for the solver. The wake deck now sets rshunt, and fs_cold_3v0 is a corner of the channel's configuration.
- The repair uses rshunt=1e12. A lighter 1e14 was tried on review, since 1e12 sets where the floating nodes start and moves the start-up time by about 7 % at tt (321 ns against 345 ns without it). With 1e14 the wake bench found no operating point at sf_cold_3v0 on the extracted core, and at fs_cold_3v0 on the schematic core it fell back to a transient operating point again with out at 47 mV, just under the row. 1e12 converged at every corner and crossing, so it stays. It adds about 2 nA to the off current (1.97 nA at ss_cold, where the devices themselves leak a few fA), well under the 1 uA row. The design-level fix, a power-down clamp on each node that floats with en low, is not made yet.
- At fs_cold_3v0 the off current is a few fA (3e-6 uA), which signoff took for a figure missing its unit prefix, so the row read "not measured". The wake benches list their off figures in as_printed.
- The scan and en_edge decks built their figures in a loop of meas and let lines. A meas that failed left its vector undefined once the bench cleared it, and ngspice then skipped every line that used it with an error and went on, so a slot, a channel change or a probed node could drop out of the figure and the figure was still printed. Both decks now count what was measured and print channels_ok, dip_mv and excursion_v only when the count is complete, so the row has no value otherwise. A copy of the en_edge deck with one probe renamed printed "only 10 of 11 nodes were measured" and no figure.
- On its first run on the T switch, bench/guards.py crashed, because KLayout's convex decomposition returns simple polygons, which have no hull iterator. The parts are now turned into polygons first. Two of its first pytest expectations were wrong (a distance taken from the wrong stripe edge, and a case without a vdd net), and were corrected against the drawing.

Overshoot of the model
----------------------

The transistors overshoot by 79 mV to 89 mV after the rising 1 V step, and then settle quickly, with only about 3 mV of undershoot. The first model put the second pole after the slew limit, as a lag on the output current. With the same slew rate its overshoot at tt was 16 mV for a 4 ns pole and 24 mV for 10 ns, and the longer pole made it ring for longer, so its settling time moved the wrong way (182 ns against 154 ns in the core's own step). Moving the pole ahead of the limit gave 29 mV at 8 ns with even more ringing. These runs were made in a scratch folder with the tt extraction, and are not kept.

A look at the schematic core's nodes during the step showed the cause. While the output slews up, the input pair pushes the whole tail into the right folding node, the output-side NMOS cascode cuts off, and that node charges from 0.24 V to about 2.2 V. When the output reaches the input, the node must discharge before the cascode conducts again, and the PMOS source keeps charging the output for that time. The overshoot is a large-signal memory, not a small-signal pole, because the phase margin is still 64 deg to 69 deg.

The model now holds the folding node as a state whose cascode passes at most the slew current, so a slewing input charges it past its linear swing up to a soft clamp. The small-signal second pole comes from the phase margin, and the clamp is fitted to the transistors' overshoot. In the runs of ``make signoff`` at commit 4734b70 the model bench gave 156.8 ns against 155.2 ns in the channel at tt, and was within 1.2 % at every corner on both the extracted and the schematic core.

Two faults of the model bench itself were met on its first runs at tt. The step window check compared the record's last time with the stop time exactly, and ngspice's last point fell short of 5 us by rounding, so every run stopped with "the record misses part of 3e-06 s to 5e-06 s". The check now allows one part in a million of the window. The search for vfold then started at 20 mV, where the folding node's clamp cut the slew current and the model's step never reached 80 % of its height. The search now starts at three times isource/gm, where the clamp leaves the slew current alone.

Injection into an off pad
-------------------------

The inject bench on the protection and T switch of commit 56ebeb6 (a 10/1 um grounded-gate NMOS, a 4/1 um gate-tied PMOS and a 2/0.6 um shunt) moved out by 298 mV to 420 mV at the four locked corners with 2.5 mA drawn out of pad 1. The protection node sat 1.22 V to 1.32 V below vss, and with 2.5 mA pushed in it rose 1.93 V to 2.03 V above vdd, so both clamp_node and injection_shift were missed by far.

- The MOS clamps alone could not meet both clamp_node and the leakage row. In a scratch copy on the schematic, a 40/1 um grounded-gate NMOS left the node 1.06 V below vss at ss_cold, and an 80/1 um one held it at 0.95 V but leaked 136 pA at ff_hot, 85 C, against the 100 pA row. The fix is an active clamp: a small sense NMOS sees the node fall below vss and an inverter turns on a 10/0.6 um NMOS, which sits at Vgs = 0 in normal operation.
- For current pushed into the pad, the hv MOS drain junctions conduct too little forward current to hold the node near vdd. The emitter-base junction of the kit's vertical PNP (pnpMPA, emitter on the node, base on vdd, collector on the substrate) holds it 0.79 V to 0.96 V above vdd at 2.5 mA.
- With the active clamp in place, the first-cut 2/0.6 um shunt already meets injection_shift (0.047 mV at ff_hot), so the planted fault that restores it was not caught by that row. The shunt must also hold when the clamp sits at the clamp_node limit, 1.0 V below vss, where the 2 um shunt lets the middle node fall to -0.47 V and moves the mux node by 15 mV (tt) to 68 mV (ff_hot). The tgate_hold bench and its injection_hold row judge exactly that case, and the fault is planted against it. The shunt is 20/0.6 um.

Drawing the protection, the T switch and the macro
--------------------------------------------------

- The first drc run of the T switch found Via1 off the 5 nm grid, because the rail via pitch was computed, a Metal2 notch where 0.22 um via pads sat on 0.2 um tracks, and a short track stub under the Metal2 minimum area. Every shape is now snapped to the grid, the pads are 0.2 um, and tracks are at least 0.8 um long.
- With one gate zone for both rows of the T switch, the PMOS and NMOS gate drops met on Metal1 in every order. Each row now has its own gate zone.
- In the protection, one-contact gate straps failed the Metal1 minimum area (they are now at least 0.36 um long), and lvs found sense and gate shorted where the sense wire crossed the gate track on Metal2. The gate wire was moved and the resistor's p end leaves on Metal1.
- Rows of channels are stacked with every other row mirrored. In a scratch array of three rows the buried n-layer that each n-well tie draws left notches at the mirrored vdd edge and at the seam between protection and T switch (NBL.b). The macro first filled the 0.76 um gap between the two rows' pieces across each vdd rail. The fix now sits in the tie of the shared channel frame, whose buried layer runs out to its well edges and to the rail, so the macro's filler drew only empty boxes and was removed on review.
- Where two vdd rails abut in the macro, each row got its own Via2 array, and the two arrays came too close (V2.b). Wires of one lane are now merged before their vias are drawn.

Power-down
----------

- With en low the OTA's inner nodes floated, the PMOS source nodes were kicked 0.32 V to 0.47 V above vdd when en fell, and the wake bench needed a 1 TOhm shunt on every node to find an operating point (see above). Every inner node is now held: NMOS switches on enb pull the tail, the folding nodes and the mirror node to vss, and PMOS switches on en pull the PMOS source nodes to vdd. The tail is pulled down and not up, because a pull-up would feed the input pair into the held folding nodes. The wake bench lost its shunt and converges at every corner and crossing, and no node goes more than 0.122 V beyond a rail through the en edges.
- The first en_edge deck probed v(xdut.xcore.xota.tail), which does not exist on the extracted core ("RHS ... invalid"), the same trap as in ota_ac. The core is now a top-level instance of the deck, and every probed net is labelled in the core's top cell. On review the eleven probe lines were folded into a loop that built each name from a variable. On the extracted core every name came back invalid, because signoff renames probes in the deck's text and never sees a name built at run time, so the lines are written out again. The same review moved the pads, reference current, load and supply of bench/channel.inc into bench/pads.inc, which channel.inc and en_edge both include. The model bench builds its settle stimulus from channel.inc's text and dropped every include line, so the pads were lost, which a pytest case caught in the CI run of commit d193236 before any simulation. The model bench now writes in the bench fixtures that a fixture includes.
- Pulling the tail, which also carries the input pair's n-well, from about 1.9 V to vss couples about 6 % of that step into out, so out now falls by 110 mV to 120 mV when en falls, against 21 mV to 24 mV before. It then holds instead of drifting. No row covers it, and the datasheet states it.

Guards at the inputs
--------------------

- The first T switch with its pad-side PMOS in a ring of its own passed drc as a cell and failed the macro's drc with 40 NBL.b errors (buried layer space, 1.5 um) along the seam between each protection and its T switch. Every n-tie of the kit's ntap1 cell draws its buried layer 0.24 um beyond its Activ, and with the ring's well 0.62 um from the cell's left edge that layer came within 1.0 um to 1.38 um of the buried layer under the protection's new ring, which reaches the protection's right edge. The ring's left side now starts 1.74 um from the edge, so its buried layer keeps 1.5 um from whatever the neighbour draws at the edge. A cell that abuts another is now checked in a scratch macro as well as alone.
- The same rule set the protection's width. With the NMOS group moved right by only as much as the PNP needed, the corner of the new ring came within about 1 um of the PMOS group's buried layer and within 0.5 um of its well (NW.b, 0.62 um), so the PNP and the PMOS group moved right by 2.9 um. NBL.f (0.5 um from the buried layer to a substrate tie) keeps the ring's bottom side 1.64 um above the cell's edge, clear of the vss rail's tie.
- The first run of the LEF pin row stopped with "the command of bench lef_pins never read $SIGNOFF_NETLIST, so its figures are not this circuit's", because the port list was typed into its command line. bench/lef_pins.py now takes the ports from the cell's .subckt line in the netlist that signoff hands it, and the LEF must have exactly those pins.
- signoff's lef check passed a LEF of grovix with out as DIRECTION INPUT and USE SIGNAL and vdd as USE SIGNAL, so it judges neither. That stays open as a tool row in signoff/pending, with our own row standing in.
- In the T switch the pad PMOS's gate strap stood 0.21 um above the 0.6 um Metal1 of its ring over 1.14 um (0.195 um at its via), under the 0.22 um of M1.e, in the cell and in every channel of both macros at commit 4650cbb. signoff's drc passed it, and so did the kit's DRC deck run on its own, which measures the run edge by edge, because the via's enclosure steps the strap's edge and each piece of it was shorter than the rule's 1 um run. Our own wide-line bench, which then judged only the core, also measured edge by edge and gave that layout 0.06 um of margin (bench/layout_rules.py of commit 4650cbb on its GDS), where the bench of commit 4034996 gives -0.01 um. The ring's bottom side now stands 0.73 um below the PMOS's Activ instead of 0.7 um, so the strap is 0.24 um from it and its via 0.225 um. bench/layout_rules.py now joins the pieces beside one neighbour into one run, and checks the spaces between two wide lines on their own, which its shielded check had dropped. Its row stands on the T switch and both macros as well as the core, and signoff/pending holds the tool row.

CI time
-------

After the macro stage `make test` took 28 min on 8 cores at commit 2d40feb, against 407 s before it, and `.ci/run` on a clean clone of 205a1d8 took 25 min. Runs of each configuration at commit 13a2d40 showed where the time went: signoff/grovix.toml took 49 min of CPU, signoff/grovix_schematic.toml 13 min and the macro's configuration 4 min, and the configurations ran one after another.

- Operating points. The extracted channel's operating point took 180 to 2000 Newton iterations from a cold start: dynamic gmin stepping at most corners, and at ff_hot both kinds of gmin stepping failed before source stepping converged. A cut-down deck showed that neither the T switches' logic with the protections nor the core alone was enough: with nodesets on only one of them the run still went through gmin or source stepping. With nodesets on the core's bias lines, the OTA's inner nodes, the mux node, out, every T switch's logic and the protections' clamp nodes, it takes 16 to 21 iterations at every corner and at two crossings. The values are rounded and written against vdd where they follow it, in bench/start.inc. At fs_cold_3v0 ota_ac's operating point fell from 856 iterations and 72 s to 37 iterations and 21 s with the default solver.
- A nodeset that fights the stimulus. The first bench/start.inc held the selected channel's middle node at 1.0 V. In ota_ac, whose top input sits at VDD-1.4 V (2.2 V at ff_hot), that sent the operating point back to source stepping at ff_hot. The selected middle node is now left free.
- Nodesets on nets that a netlist does not have. The model bench builds its decks from the channel fixture's text on the extracted leaves, where the core's inner net xota.tail is xota_tail, and on the Verilog-A model, which has no inner nets. ngspice dropped the missing nets with a warning and then stopped with a syntax error on the value that followed one of them, so every model run failed. The model bench now renames the core's inner nets for a flat extraction and leaves them out for the model, and its deck runner counts a nodeset on a missing net as an error. A pytest case checks every nodeset of the decks against the schematic hierarchy, because in a plain deck ngspice would skip such a nodeset with only a warning.
- Step caps. The scan capped its step at 1 ns over 8 us, settle at 0.5 ns and wake and en_edge at 1 ns, so most of each run went into flat stretches. With a 10 ns cap the scan at ss_cold found the same channels and a dip within 0.01 mV, in a quarter of the time. With 2 ns caps, settle moved by 0.26 ns (ss_hot) and the wake's start-up by 0.4 ns (ss_cold) in the first trials, and by under 0.4 ns and under 2 ns at every corner in the sign-off runs. On the model bench's core step at tt, the transistors' undershoot after the falling edge reads 3.8 mV with the 2 ns cap against 3.2 mV with 0.5 ns, and no row judges it.
- Solver. KLU ran ota_ac, about 22 000 equations, in 28 s against 163 s from a cold start at fs_cold_3v0, and in 19 s to 22 s a corner against 42 s to 70 s with the nodesets, to the same figures. Its operating point alone takes 6 s. For every bench it saved another 13 % of signoff/grovix.toml, but under the vcn fault at ff_hot the sat bench's operating point, which has no nodesets, failed source stepping with KLU. So only ota_ac uses KLU.
- Configurations side by side. `make test` runs the six configurations at once and the system shares the cores. Their run folders are outside the project, since a planted fault copies the project with its build/ folder.
- Two layout faults built at once. With the configurations side by side, the layout faults of grovix_core and grovix_tgate rebuild their GDS at the same time. The kit's PCell library writes each PCell's preprocessed code to one fixed name in the temporary folder and deletes it after loading, so in the clean-clone CI run of commit da3d541 one script deleted the other's file, the T switch's fault build crashed and signoff/grovix_tgate.toml failed. The two earlier clean-clone runs had passed by chance. layout/common.py now loads the library in a temporary folder of its own, and six tgate scripts started at once all passed. The GDS of every cell is unchanged (KLayout's layout comparison).

`.ci/run` on a clean clone of commit 02d1130 took 2 min 24 s on 8 cores (16 min of CPU time), with every configuration SIGNOFF PASS, and on a clean clone of commit 0a15732, with the guards and the LEF row, 3 min 21 s (22 min of CPU time).

With grovix16 in, its scan starts four decks a corner, sixteen simulations at once, at the start of the run. On a clean clone of commit 4f82944 that slowed the rows of signoff/grovix.toml, the longest configuration, from 353 s (commit b6c20d2, before grovix16) to 488 s, and `.ci/run` took 8 min 36 s. grovix16 now runs at nice 10, so it takes the cores that the others leave idle. At commit 5127144 the rows of signoff/grovix.toml took 425 s, grovix16 ended last, and `.ci/run` took 7 min 49 s.

Offset trim
-----------

- The first trim_step deck set each code with alter, ran an operating point and kept the output in a vector. Every operating point opens a new plot, so the vectors of the earlier codes were gone by the end of the loop, and a comparison written with ``<`` in the control section was read by ngspice as an input redirection. The deck now runs one dc sweep of a code voltage from -63 to 63, which B sources decode into the sign bit and the six magnitude bits, so that every code's output lies in one plot. Comparisons in the control sections are written with lt and gt.
- The upper bits' sinks were first drawn as fingers 4 um wide beside the 1 um unit. Their narrow-width effect is not the unit's, so the step at the carry from code 31 to 32 was the largest of the sweep. Every sink became a number of unit fingers (1/4 um then, 0.5/16 um now, see Trim under mismatch), and in the sign-off run of that design the largest step was within 0.2 % of the mean step at every corner.
- The sign bit was first wired the other way round, so that a positive code lowered out, while the search takes a negative code for a positive offset. foldl now takes the current while trim6 is low, which raises out.
- Two planted faults needed new context once the trim came in. The quad fault's patch of layout/grovix_core.py pointed at lines that the DAC's drawing had moved. The enable fault's patch ended its hunk on the ``.ends`` line of grovix_ota, which the trim's instance now precedes, and signoff reported the fault run as an error ("patch exited with 1"), not as a fault caught. Both patches now carry the new context.
- The first ``make plots`` with the trim histogram stopped at doc/plot_trim.py, which took the netlist's name from the offset plot's helper. That helper looks for a grovix_core netlist, and a run of the whole channel holds only the macro's. The script now names the extracted macro itself.
- With the DAC drawn, ota_ac on the extracted core found no operating point at ss_cold and fs_cold_3v0. Dynamic and true gmin stepping and source stepping failed in turn, and the transient operating point ended in NaN. The schematic core converged at once, and so did the extracted core alone as a follower and every whole-channel bench on the extracted macro. In scratch runs of one channel and one core at ss_cold, nodesets on every net of the trim, the default solver in place of KLU and 500 Newton iterations each failed the same way. With ``.option rshunt=1e12`` the deck converges from its nodesets at every corner without stepping, all five in 34 s, and at tt every figure is the same to five digits as in the run that converged through source stepping. We have not found the cause. The extracted core now holds one net with no DC path, the body of the trim's rppd resistor, which signoff ties to ground through 1e15 Ohm, as it does the protection's resistor body.

Trim under mismatch
-------------------

The trim met its step and range rows at every corner, where the binary DAC has no mismatch and is uniform by construction. Over 30 mismatch samples at tt (trim_step run on a copy, commit b6c20d2) the largest step reached 0.201 mV on the schematic core and 0.220 mV on the extracted one, 7 of 30 schematic samples above the 0.15 mV row, the smallest step was 0.001 mV in one sample, and the LSB spread from 74 uV to 123 uV. Those figures were taken with whole code steps at reltol 1e-4 (see the bench note below), so each may be off by tens of uV, but the spread is far larger than that. Three causes, worked out from the kit's mismatch (7 mV um for the hv NMOS threshold, 4.5 mV um for the PMOS):

- Each sink finger was 1/4 um, 4 um2, at about 56 nA with gm/I near 17/V: about 6 % of current a finger, so the step at the carry from code 31 to 32, where 31 fingers hand over to 32 others, had a sigma of about half an LSB.
- The replica pair had 20 mV across its gates against 2.0 mV of threshold mismatch between its two 10/1 um devices, about 10 % of the LSB, and its difference mirror added about as much again, since the mirror's error is taken from the 2.5 uA branch and lands on the 0.56 uA difference.
- The pair shared one diffusion with no dummies, and the mirror stood side by side.

The fix, in one pass (attempt 1, which held):

- Each unit finger is 0.5/16 um, 8 um2, at about 45 nA, where gm/I is near 9/V (measured in a scratch sweep of one diode-connected finger: 19/V for 1/4 um, 12/V for 0.5/8 um, 9/V for 0.5/16 um at 40 nA), so a finger matches to about 2.2 % and the major carry's step to about a fifth of an LSB. Fingers 8 um long in the old rows would have made the array about 85 um tall, so the fingers stand upright, a column each, in two rows about one substrate tie, and the array kept its place and the core its size.
- 40 mV across the replica's gates, the replica at one fortieth of the tail with 10/2 um devices drawn ABBA between dummies, its mirror of 0.5/16 um fingers interleaved between dummies, and 14 unit fingers in the diode. The LSB moved from about 100 uV to about 70 uV, so that the range stays above 3.5 mV at the low end of the LSB's spread.
- The rows judge the step signed: its largest value at 0.15 mV and its smallest above zero, at every corner and in each of 30 samples, with the range in each sample as well.

Over the same 30 samples the schematic core's steps now run from 0.048 mV to 0.107 mV and its range from 4.13 mV to 4.84 mV (signoff sim of trim_step on the tree of commit cbd24c7). The extracted core's figures are in the README.

The layout script also gave a net that appeared twice in one strip two Metal2 track slots, since the check for a net already placed ran against the list as it was before the strip. It now takes each strip's nets once.

Bench notes of the trim
~~~~~~~~~~~~~~~~~~~~~~~

- The trim_step deck stepped the code by one, so every switch whose bit changed saw its gate jump by VDD, and on the extracted core 95 of the 127 points fell back to gmin stepping (52 s a run). With more Newton iterations (itl2 of 400) the same points still failed, and the run took 146 s. The deck now takes eighth steps with each bit ramped linearly between its levels at two neighbouring codes, and reads the output at the whole codes; the same run took 20 s with 2 gmin steppings and gave the same steps within 7 nV.
- At the default reltol of 1e-4 a point may still be 100 uV from the solution when it converges, more than a step. On one schematic sample the smallest step read 39.3 uV at 1e-4 and 55.3 uV at 1e-6, and the largest 95.1 uV against 76.2 uV. At 1e-5 the steps agreed with those at 1e-6 within 0.1 nV, and the deck sets that tolerance before its sweep. At 1e-6 and 3e-6, and at 1e-5 with sixteenth steps, the same sample took 84 s to 99 s against 17 s, with more points through gmin stepping.
- At reltol 1e-5 the first point of the sweep at ss_cold found no operating point until ngspice's transient fallback, and signoff noted it. The deck now starts from nodesets of the core's bias lines, OTA nodes and trim nodes, as the channel benches do, and every run converges without it (2.9 s and 3 gmin steppings at ss_cold on the schematic, against 17 gmin steppings and the transient fallback).
- trim_search keeps reltol 1e-4. Its 30 samples gave the same codes and residuals at 1e-5.
- A review of the deck found that it read the output at every eighth point without checking that the sweep had them, so a sweep cut short or stepped otherwise would have printed figures from the wrong points. It now prints its figures only when the sweep holds 1009 points and each whole code sits at its place; a copy swept at quarter steps printed none.

Bench repairs of the review
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- bypass_mode printed an entering time of 0 when out never left the 1 mV band after byp rose, so a bypass switch that never closed, with out held on its load, would have passed. It now prints no entering time then, and the row fails as unmeasured; a pytest case holds it.
- bypass_static swept 0.05 V to VDD-0.05 V, while the port table claimed 0 V to VDD in bypass. It now sweeps from 0 V, with an operating point at VDD itself.
- ``make listing`` stopped with "grovix has 29 ports, the bench connects 21" once byp and the trim pins were added, so the ratings still came from the listing at commit 6c4682c. The bench now drives byp and the trim pins, and lists two more states: bypass, with the source from 0 V to VDD and the off pads at either rail, and the trim at codes 63 and -63.

Bypass
------

- The first bypass switch had half its present width and reached 1.36 kOhm near 1.9 V at ss_hot. On the schematic the step that ends at the path's resistance peak settled in 394 ns at ss_hot, against 346 ns with an ideal switch and the 400 ns row. The switch is now 10/0.6 um (NMOS) and 24/0.5 um (PMOS), 0.68 kOhm at worst, and the same step settles in 373 ns. The source, the rppd and the T switch set most of that time.

Model of the falling step
-------------------------

- The model had set itail equal to the sink current fitted from the falling slew, and gave the sink side its own limit. On the falling step it then undershot by 28 mV against the transistors' 3.2 mV at tt and settled in 102 ns against 83 ns. In the transistors the falling input turns the pair's inn side off, and its gates, which see the tail through the accumulated channel, take their charge from inn, so out is pulled down at once and then loaded while it slews. The model now takes that charge from inn through cgate while inn is more than itail/gm above inp, the sink side follows the pair through the mirror with no limit of its own, and itail is fitted from the falling slew into the load and cgate. cgate is found by bisection so that the model's falling step reaches its midpoint when the transistors' does.
