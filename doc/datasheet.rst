Grovix datasheet
================

Grovix is an eight-channel analog input multiplexer with a unity-gain buffer, placed in front of the sampling capacitor of a microcontroller's on-chip ADC. It is built on IHP SG13G2 with the thick-oxide sg13_hv devices only, for VDD from 3.0 V to 3.6 V and -40 C to 85 C. Each pad passes a secondary protection stage (a 500 Ohm rppd resistor with NMOS and PMOS clamps behind it), an 8:1 multiplexer of T switches selects one channel, and a PMOS-input folded-cascode OTA in unity feedback drives the 5 pF sampling load. The OTA's NMOS sink is biased as a wide-swing cascode from one long, narrow diode, so it needs two overdrives of headroom rather than Vth plus two, and the gain holds at the bottom of the input range.

::

                1 kOhm                                  sel0..sel7
   source0 --/\/\--+-- in0 -[grovix_prot]- p0 --+           |
                   = 1 pF                       +-[grovix_mux8]-- mux --(+)
     ...                                        |  8 x grovix_tgate      [grovix_ota]-- out --+-- 5 pF
   source7 --/\/\--+-- in7 -[grovix_prot]- p7 --+                     +-(-)                 |
                   =                                                  +---------------------+
   ibias 10 uA --[grovix_bias]-- vbt vbp vcp vcn --> grovix_ota           en --> grovix_bias
                 +------------- grovix_core ----------------+

Every block is drawn. The macro grovix places the eight protections and T switches in a column beside grovix_core and wires them with straight Metal2 and Metal3 lanes. Its figures come from the extracted macro, so the mux wire is the real one.

Ports
-----

============= ===================== =====================================================================
port          kind                  function
============= ===================== =====================================================================
vdd, vss      supply                3.0 V to 3.6 V, ground
in0 .. in7    analog input          pads, usable range 0.5 V to VDD-1.4 V
sel0 .. sel7  static logic input    one-hot channel select, high closes the channel
en            static logic input    high enables the bias and the OTA, low cuts every bias current and holds every inner node
ibias         analog input          10 uA reference current pushed into the pin
out           analog output         buffered channel, drives 5 pF
============= ===================== =====================================================================

With en low, the ibias current still flows to vss through a power-down switch, and out is high-impedance.

Operating conditions
--------------------

====================================== ====================== ==============================================
quantity                               range                  note
====================================== ====================== ==============================================
supply VDD                             3.0 V to 3.6 V
temperature                            -40 C to 85 C
reference current into ibias           10 uA
load on out                            5 pF                   the ADC's sampling capacitor
source impedance at each pad           1 kOhm                 with 1 pF of primary ESD at the pad
input level of the selected channel    0.5 V to VDD-1.4 V
selects                                one high at a time     static, see Channel selection
====================================== ====================== ==============================================

Absolute maximum ratings
------------------------

An off pad may be driven through its 1 kOhm source from -0.5 V to VDD+0.5 V, or take 2.5 mA either way. These are absolute-maximum conditions and not operation, and the selected channel keeps working through them (see Off-pad overdrive and Injection). The secondary clamps then hold the pad's inner node, and the devices of that pad's protection and the pad-side devices of its off switch see more than the kit's 3.3 V rating for these lengths:

======================================= ======================= ==========================================
condition at ff_hot (VDD 3.6 V)         largest device voltage  devices above 3.6 V
======================================= ======================= ==========================================
pad driven to -0.5 V and to VDD+0.5 V   4.08 V                  the clamps, xsense, xactive, xpadn, xpadp
2.5 mA drawn out of and into the pad    4.39 V                  the clamps, xsense, xactive, xpadn, xpadp
======================================= ======================= ==========================================

The largest values of both conditions come from the point above vdd, where the protection node sits 0.79 V over the supply at ff_hot.

At VDD = 3.6 V every device whose gate swings rail to rail sees 3.6 V from gate to source or drain, in either en state. These devices use L of 0.6 um (NMOS) and 0.5 um (PMOS), the lengths at which the kit rates VGS to 3.3 V, so the top of the supply range is 0.3 V above that rating. With en low and out at 0 V, the output-side PMOS cascode of the OTA (xmpcr) also sees 3.60 V from gate to drain, because vcp is pulled to vdd.

The listing comes from ``make listing`` at commit 6c4682c on the schematic (build/listing/spec/listing/ff_hot, as listing.md and listing.csv). It gives every MOS device's largest gate-source, gate-drain and drain-source voltage with en high over the input range, with en low and out held at 0 V, at both overdrive points and at both injection points. The vertical PNP of each protection is not in the listing.

Performance
-----------

The table below holds every row of the six sign-off configurations, as judged in the runs of ``.ci/run`` on a clean clone of commit 0a15732, which ended SIGNOFF PASS for all six. Min and max are taken over the corners of the row, typ is the tt value, and "worst at" is the corner nearest to or furthest past the limit. The source column says which netlist made each figure:

- extracted macro and leaves: testbenches of the whole channel simulate the extracted macro, and those of one block (ota_ac, sat, model, tgate_hold) its own extracted leaf (signoff/grovix.toml);
- extracted macro, core, protection or T switch: that drawn cell alone (signoff/grovix_macro.toml, grovix_core.toml, grovix_prot.toml, grovix_tgate.toml);
- schematic: every block from its schematic (signoff/grovix_schematic.toml);
- model against ...: the model bench, which fits the Verilog-A model to that core at each corner.

The corners are tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ss_hot (ss, 3.0 V, 85 C), ff_hot (ff, 3.6 V, 85 C), and in signoff/grovix.toml also fs_cold_3v0 (fs, 3.0 V, -40 C). The passives follow the process (wcs at ss, bcs at ff). Offset rows give mean minus and plus three sigma of 30 fixed-seed mismatch samples at tt, and the leakage row is taken at 85 C at each corner. The overdrive and injection shifts are far below the simulator's 1 uV voltage tolerance, so their figures are a bound of under 1 uV and not a measurement. The own rows of this stage are injection_shift, clamp_node, injection_hold and en_edge_excursion in the channel's configuration, and one row on each drawn cell alone.

.. include:: datasheet_table.rst

The plots below come from ``make plots`` at commit 4734b70, and each PNG names its run in its metadata (Description).

The supply current is 242 uA at tt with en high, and 0.09 nA (tt) to 42 nA (ff_hot) with en low (wake_off_current). The channel-change dip, the drop of out for about 1 ns when the selects change, was 10.9 mV to 13.7 mV (worst at ff_hot) in the scan testbench of the same run, against 11.7 mV to 14.4 mV before the T switch's halves were parted (commit 02d1130). It has no row.

Loop gain
~~~~~~~~~

.. image:: loop_gain.png

Loop gain and phase of the follower loop through the channel's own source network, at ss_cold where the phase margin is least, for inputs at 0.5 V, 1.0 V and VDD-1.4 V (ota_ac on the extracted core, ``make plots``).

Gain against input level
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: sink_gain.png

The same loop gain at DC over the input level, at ss_hot on the schematic core, for our sink beside a classic cascode sink (sink_compare, ``make plots``). The classic copy replaces the vcn diode by a two-diode stack at the cascodes' and the bottom devices' current densities (40/1 um over 30/3 um at 10 uA). Its output-side NMOS cascode falls into triode below about 0.8 V, so its gain is 39.4 dB at 0.5 V and reaches the 62 dB limit only at 0.818 V. Our sink keeps 67.7 dB at 0.5 V and falls below 62 dB only under 0.435 V, outside the usable range. Above about 0.85 V the classic sink has more gain, because its bottom devices get about 0.4 V more drain voltage.

Offset
~~~~~~

.. image:: offset_histogram.png

The 30 mismatch samples of the whole channel's offset at 1.0 V, tt, schematic core (offset in signoff/grovix_schematic.toml, ``make plots`` at commit 4734b70). The mean is -0.21 mV and sigma 0.76 mV, so mean minus and plus three sigma are -2.50 mV and 2.07 mV against the 7 mV limit. The power-down switches added since then take mismatch draws of their own, so the samples of the table above are different ones: -2.91 mV and 2.95 mV on the schematic, -1.83 mV and 2.25 mV on the extracted macro. The plot has not been rendered again. The runs outside CI at ss_cold and ff_hot are in the crossings and mismatch note.

Settling
~~~~~~~~

.. image:: step_model.png

The 1 V step from 0.55 V to 1.55 V through the whole channel at ff_hot, the corner where the model's settling time differs most from the transistors', with the extracted core and with the model in its place (model bench, ``make plots``). The output slews at about 9.5 V/us, overshoots by about 80 mV and settles to 1 mV in 157.8 ns. The model gives 159.6 ns.

Model
-----

model/grovix_ota.va is a behavioural model of grovix_core for OpenVAF, with the same pins. It is written as continuous equations, with no events, so ngspice's timestep control sees every edge:

- input pair: :math:`i_{in} = i_{tail} \tanh\left(g_m (V_{inp} - V_{inn} + v_{os}) / i_{tail}\right)`
- folding node, held as an input-referred voltage :math:`u`: :math:`g_m \tau_2 \, du/dt = i_{in} - i_{out}`, with a soft clamp at :math:`\pm v_{fold}`
- cascode: :math:`i_{out} = i_{source} \tanh(g_m u / i_{source})` for :math:`u \ge 0`, and the same with :math:`i_{sink}` below zero
- output: :math:`i_{out}` into out, less :math:`(g_m / a_0)(V_{out} - v_{ref})`, with soft limits at :math:`v_{low}` and :math:`V_{DD} - v_{high}`
- en: a smooth switch at half of VDD on the input current and output conductance, and ibias loads the pin with :math:`r_{bias}`

In small signal this is a one-pole OTA with a second pole :math:`\tau_2`. In large signal it slews at :math:`i_{source}` or :math:`i_{sink}` into the load, and the folding node winds up while the output slews, because the cascode passes at most the slew current. The overshoot after a rising step comes from that wind-up. In the transistors the right folding node charges from 0.24 V to about 2.2 V during the step, with the output-side cascode cut off, and must discharge before the output stops rising (see the design failures note).

The model bench (bench/model.py, in every configuration's run) fits each parameter at each corner from runs of the core alone, in unity feedback through 1.5 kOhm into 5 pF, on the same netlist that the configuration simulates:

- a0, the unity-gain frequency and the phase margin from the loop gain at 1.0 V (Tian), then :math:`\tau_2 = \tan(90^\circ - PM) / (2\pi f_u)` and :math:`g_m = 2\pi f_u C_L \sqrt{1 + (2\pi f_u \tau_2)^2}`;
- vos, vlow and vhigh from an open-loop dc sweep of plus and minus 20 mV around inn at 1.0 V;
- isource and isink from the 20 % to 80 % slew of a step from 0.55 V to 1.55 V and back, with itail set equal to isink because the falling slew is the tail's own limit;
- vfold by 14 halvings, so that the model's overshoot on that step matches the transistors'.

It then runs the channel's settle stimulus, taken from the settle testbench, once with the transistors and once with the model in place of grovix_core, and prints the error of the 1 mV settling time. The fitted parameters of the extracted core:

.. include:: model_table.rst

The model tracks the rising step within 1.4 % at every corner on the extracted core and within 1.6 % on the schematic. It is less good on the falling step, which no row judges: at tt it slews down at 16.7 V/us against 17.9 V/us and undershoots by 28 mV against 3.8 mV, so it settles to 1 mV in 102 ns against 83 ns (core step of the model bench in the run at commit 02d1130, last halving). The transistors' undershoot reads 3.2 mV with the 0.5 ns step cap that the bench used before, and their settling time 82.9 ns. It has no input capacitance, no input common-mode limit, no supply rejection, no noise and no start-up behaviour, so the wake and channel-change figures must come from the transistors.

Layout
------

.. image:: grovix_layout.png

The macro grovix measures 156.4 um by 240.5 um, 37611 um2 against the 40000 um2 budget, with 2253 fF of extracted wiring capacitance (grovix.area_um2 and grovix.wiring_fF of the signoff/grovix_macro.toml run at commit 0a15732, which passed DRC, LVS and the LEF check). The eight channels stand in a column on the left, each a protection and a T switch side by side, with every other row mirrored so that rails of the same net abut. Six vertical Metal3 lanes between the column and grovix_core carry vdd, vss, the mux node, out, en and ibias. The mux net carries 163 fF of wire, of which about 74 fF is inside the eight T switches and 54 fF inside the core.

================ ========================== ========= ===========================
cell             size                       area      extracted wiring
================ ========================== ========= ===========================
grovix           156.4 um by 240.5 um       37611 um2 2253 fF
grovix_core      91.8 um by 240.5 um        22084 um2 1145 fF
grovix_prot      29.9 um by 28.0 um         837 um2   36.5 fF
grovix_tgate     27.4 um by 28.0 um         766 um2   96.0 fF
================ ========================== ========= ===========================

The figures come from the runs of ``.ci/run`` at commit 0a15732. In grovix_core the input quad is common-centroid with dummies, the bottom NMOS pair and the PMOS sources are interdigitated, and guard rings hold every N+ area within 17.0 um of a substrate tie (LU.b, at most 20 um).

The inputs are guarded against the minority carriers that a pad driven past a rail injects. With 2.5 mA the protection node sits 0.70 V to 0.76 V below vss or 0.80 V to 0.96 V above vdd, so every diffusion on it is forward-biased. In each protection the NMOS clamps, the sense NMOS and the inverter NMOS stand in a substrate-tie ring inside an n-well ring on vdd, both closed on four sides, so that the n-well collects the electrons injected below vss before they reach the neighbouring channel across the shared vss rail. The PMOS clamp with the pull-up and inverter PMOS has an n-well ring of its own, and the vertical PNP keeps its own base and collector rings. In each T switch the pad-side and mux-side halves share no diffusion: a substrate-tie stripe stands between the two switch NMOS, and the pad-side PMOS has an n-well and n-tie ring of its own. The closest diffusions on the pad side and on the mux node are 3.28 um apart, and every straight line between them crosses a tie. Both guards are rows on the drawn cells (bench/guards.py).

Substrate coupling is not simulated. The extraction is capacitance only and the simulator has no substrate, so the injection figures below cover the electrical path through the protection and the T switch, and the guards are judged by their geometry alone.

The pins of the macro are labelled on metal in its top cell:

============== ======== =================================== ========================
pins           layer    place                               LEF direction and use
============== ======== =================================== ========================
in0 .. in7     Metal2   left edge, one a channel row        INPUT, ANALOG
sel0 .. sel7   Metal3   left edge, one a channel row        INPUT, SIGNAL
out            Metal3   top edge                            OUTPUT, ANALOG
en             Metal3   top edge                            INPUT, SIGNAL
ibias          Metal3   bottom edge                         INPUT, ANALOG
vdd, vss       Metal3   along their lanes                   INOUT, POWER and GROUND
============== ======== =================================== ========================

``make layout`` builds the GDS of every drawn cell and the macro's LEF abstract (build/lef/grovix.lef) from the macro's GDS, with every pin on its own metal and every other piece of metal under OBS. Neither is committed.

Application notes
-----------------

Channel selection
~~~~~~~~~~~~~~~~~

The selects are static and must never be high two at a time, because the T switches have no break-before-make across channels. In the overlap testbench, channel 0's source is at 0.55 V and channel 1's at 1.55 V, and sel1 is held high beside sel0 for 200 ns. About 220 uA to 270 uA then flows from one source to the other through the two closed channels, pad in0 rises by 225 mV to 273 mV (to 0.82 V at ff_hot and fs_cold_3v0), pad in1 falls by 241 mV to 291 mV, and out follows the shared mux node to about 1.05 V, with a peak of 1.12 V as the loop overshoots. Once sel1 falls, out is back within 0.1 mV of 0.55 V about 100 ns later.

With en high and no channel selected, the mux node is held by nothing but leakage. In the no_select testbench all pads are at 1.0 V and sel0 falls at 1 us. The charge of the opening switch pulls the mux node, and out with it, from 1.0 V to 0.53 V (ff_hot) to 0.72 V (ss_hot), where it then drifts by up to 0.49 mV/us (ff_hot) and under 0.05 mV/us at the other corners. The output of an unselected channel is therefore no defined level.

The figures of this section and the next two are from ``make notes`` at commit 6c4682c on the extracted macro at tt, ss_cold, ss_hot, ff_hot and fs_cold_3v0.

Reference current
~~~~~~~~~~~~~~~~~

ibias must be driven with 10 uA whenever en is high. In the ibias_open testbench the reference source is 0 A, en is high, and the run starts with every node at 0 V and the supply up. After 20 us out sits at 0.06 V to 0.11 V (ff_hot), where it still creeps up by about 1 mV/us, and vdd draws 0.1 nA (fs_cold_3v0) to 52 nA (ff_hot), so the buffer is simply off. This run is from commit 2d40feb, since its operating point fails at -40 C with no reference and the testbench was changed to start from 0 V.

Disabled output
~~~~~~~~~~~~~~~

With en low every bias current is cut and every inner node of grovix_core is held: the tail, the folding nodes and the mirror node are pulled to vss, and the PMOS source nodes and bias lines to vdd. Out is high-impedance, held only by the 5 pF load, so an ADC must not sample it while en is low. When en falls, the tail, which also carries the input pair's n-well, drops from about 1.9 V to vss, and about 6 % of that step couples into out through the input pair. In the undriven testbench, out starts at 1.0 V with en high, then en falls and the source drops to 0.55 V 1 us later. Out falls by 110 mV to 120 mV (ss_cold) when en falls and then holds within 0.011 mV/us. The 0.45 V input drop moves it by only 1.9 mV more, since the tail no longer floats.

Through both en edges no inner node goes more than 0.122 V beyond a rail (en_edge_excursion, ss_cold, at most 0.3 V), where the PMOS source nodes went 0.32 V to 0.47 V above vdd before they were held. In the wake testbench of the sign-off run at commit 0a15732, out started at 0 V with the source at 1.0 V and stayed within 0.21 mV of 0 V (ff_hot) for the 2 us with en low, with no helper resistance on any node. After en rose, the output settled to 1 mV of the source in at most 315 ns.

Off-pad overdrive
~~~~~~~~~~~~~~~~~

When an off pad is driven past a rail, its T switch's middle node is shunted to vss, so the injected current flows into the shunt and not into the mux node. With channel 0 passing 1.0 V and off pad 1 driven through its 1 kOhm to -0.5 V or to VDD+0.5 V, the selected output moved by less than 1 uV at every corner (overdrive, at most 0.4 mV). A pad driven past the rails is an absolute-maximum condition (see above).

Injection
~~~~~~~~~

An off pad may take 2.5 mA either way, the figure that microcontroller datasheets rate an analog pin for. Current pushed into the pad flows through the emitter-base junction of the protection's vertical PNP to vdd, and current drawn out of the pad through an active clamp to vss: a small sense NMOS sees the protection node fall below vss and an inverter turns on a 10/0.6 um NMOS, which sits at Vgs = 0 in normal operation and so adds no leakage. The T switch's 20/0.6 um shunt then keeps the middle node within 25 mV of vss.

In the inject testbench channel 0 passes 1.0 V, and a current source draws 2.5 mA out of off pad 1 and then pushes 2.5 mA into it. The table gives the corner range of the sign-off run at commit 0a15732 (secondary alone, the pad's primary modelled as 1 pF) and of ``make notes`` at commit 6c4682c with the kit's pad-ring diodes (diodevdd_2kv and diodevss_2kv) at the pad:

============================================ ======================= =======================
figure                                       secondary alone         with pad-ring diodes
============================================ ======================= =======================
shift of out (injection_shift, 0.25 mV)      under 1 uV              under 1 uV
protection node below vss at -2.5 mA         0.70 V to 0.76 V        0.65 V to 0.75 V
protection node above vdd at +2.5 mA         0.80 V to 0.96 V        0.70 V to 0.87 V
============================================ ======================= =======================

The clamp_node row holds the distance beyond the rail at 1.0 V, and the worst figure, 0.955 V at ss_cold, leaves little margin. Because the protection node may sit anywhere up to that limit, the T switch alone is also judged with its pad side 1.0 V below vss and 1.0 V above vdd (tgate_hold, injection_hold at 0.25 mV): the mux node, fed through 3.5 kOhm, moved by at most 0.36 uV (ff_hot). The largest device voltages at the injection points are in Absolute maximum ratings.

ESD
~~~

ESD is not simulated. The pad ring's primary ESD is modelled as 1 pF at each pad, and the secondary protection's clamps and 500 Ohm resistor are sized for the current that it lets through, but no discharge has been run. The kit's pad-ring diodes appear only in the injection note above.
