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

grovix_core (the bias generator and the OTA) is drawn and its figures come from its extracted layout. The protection and the multiplexer are not drawn yet, so they are simulated from their schematics with estimated wire loads.

Ports
-----

============= ===================== =====================================================================
port          kind                  function
============= ===================== =====================================================================
vdd, vss      supply                3.0 V to 3.6 V, ground
in0 .. in7    analog input          pads, usable range 0.5 V to VDD-1.4 V
sel0 .. sel7  static logic input    one-hot channel select, high closes the channel
en            static logic input    high enables the bias and the OTA, low cuts every bias current from vdd
ibias         analog input          10 uA reference current pushed into the pin
out           analog output         buffered channel, drives 5 pF
============= ===================== =====================================================================

With en low, the ibias current still flows to vss through a power-down switch, and out is undriven.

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

An off pad may be driven through its 1 kOhm source from -0.5 V to VDD+0.5 V. This is an absolute-maximum condition and not operation. The secondary clamps then hold the pad's inner node, and the voltage listing at ff_hot shows 4.08 V across the NMOS clamp of that pad and up to 4.08 V across the pad-side devices of its off switch, above the kit's 3.3 V rating for these lengths. The selected channel keeps working through it (see Off-pad overdrive).

At VDD = 3.6 V every device whose gate swings rail to rail sees 3.6 V from gate to source or drain, in either en state. These devices use L of 0.6 um (NMOS) and 0.5 um (PMOS), the lengths at which the kit rates VGS to 3.3 V, so the top of the supply range is 0.3 V above that rating. With en low and out at 0 V, the output-side PMOS cascode of the OTA (xmpcr) also sees 3.60 V from gate to drain, because vcp is pulled to vdd.

The listing comes from ``make listing`` at commit 4734b70 on the schematic (build/listing/spec/listing/ff_hot, as listing.md and listing.csv). It gives every MOS device's largest gate-source, gate-drain and drain-source voltage with en high over the input range, with en low and out held at 0 V, and at both overdrive points.

Performance
-----------

The table below holds every row of the three sign-off configurations, as judged in the runs of ``make signoff`` at commit 4734b70, which ended SIGNOFF PASS for all three. Min and max are taken over the corners of the row, typ is the tt value, and "worst at" is the corner nearest to or furthest past the limit. The source column says which netlist made each figure:

- extracted core: grovix_core from its layout with capacitance-only extraction, the protection and multiplexer from their schematics (signoff/grovix.toml and signoff/grovix_core.toml);
- schematic: every block from its schematic (signoff/grovix_schematic.toml);
- model against ...: the model bench, which fits the Verilog-A model to that core at each corner.

The corners are tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ss_hot (ss, 3.0 V, 85 C), ff_hot (ff, 3.6 V, 85 C), and in signoff/grovix.toml also fs_cold_3v0 (fs, 3.0 V, -40 C). The passives follow the process (wcs at ss, bcs at ff). Offset rows give mean minus and plus three sigma of 30 fixed-seed mismatch samples at tt, and the leakage row is taken at 85 C at each corner. The overdrive shift is far below the simulator's 1 uV voltage tolerance, so its figures are a bound of under 1 uV and not a measurement.

.. include:: datasheet_table.rst

The plots below come from ``make plots`` at commit 4734b70, and each PNG names its run in its metadata (Description).

The supply current is 242 uA at tt with en high, and a few nA with en low (wake_off_current, of which about 2 nA is drawn by the 1 TOhm shunt that the wake testbench needs to converge at -40 C). The channel-change dip, the drop of out for about 1 ns when the selects change, was 8.9 mV to 12.2 mV (worst at ff_hot) in the scan testbench of the same run. It has no row.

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

The 30 mismatch samples of the whole channel's offset at 1.0 V, tt, schematic core (offset in signoff/grovix_schematic.toml, ``make plots``). The mean is -0.21 mV and sigma 0.76 mV, so mean minus and plus three sigma are -2.50 mV and 2.07 mV against the 7 mV limit. The extracted core gives -2.72 mV and 2.65 mV (table above). The runs outside CI at ss_cold and ff_hot are in the crossings and mismatch note.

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

The model tracks the rising step within 1.2 % at every corner. It is less good on the falling step, which no row judges: at tt it slews down at 16.7 V/us against 17.9 V/us and undershoots by 28 mV against 3.2 mV, so it settles to 1 mV in 91 ns against 83 ns (core step of the model bench, last halving). It has no input capacitance, no input common-mode limit, no supply rejection, no noise and no start-up behaviour, so the wake and channel-change figures must come from the transistors.

Layout
------

.. image:: grovix_core_layout.png

grovix_core measures 91.8 um by 238.6 um, 21909 um2 (grovix_core.area_um2 of the signoff/grovix_core.toml run at commit 4734b70), with 1083 fF of extracted wiring capacitance. It passed DRC and LVS in that run. The input quad is common-centroid with dummies, the bottom NMOS pair and the PMOS sources are interdigitated, and guard rings hold every N+ area within 17.0 um of a substrate tie (LU.b, at most 20 um). The protection and the multiplexer are not drawn, so the area of the whole channel is not known yet.

Application notes
-----------------

Channel selection
~~~~~~~~~~~~~~~~~

The selects are static and must never be high two at a time, because the T switches have no break-before-make across channels. In the overlap testbench, channel 0's source is at 0.55 V and channel 1's at 1.55 V, and sel1 is held high beside sel0 for 200 ns. About 220 uA to 270 uA then flows from one source to the other through the two closed channels, pad in0 rises by 225 mV to 272 mV (to 0.82 V at ff_hot), pad in1 falls by 238 mV to 292 mV, and out follows the shared mux node to about 1.05 V, with a peak of 1.1 V as the loop overshoots. Once sel1 falls, out is back within 0.1 mV of 0.55 V about 100 ns later. The figures are from ``make notes`` at commit 89a01e1 on the extracted core at tt, ss_cold, ss_hot and ff_hot.

Disabled output
~~~~~~~~~~~~~~~

With en low the bias currents are cut and out is undriven. It is held only by the 5 pF load, and it follows the floating nodes inside the OTA and input moves through the input pair's gate capacitance, so an ADC must not sample it while en is low. In the undriven testbench, out starts at 1.0 V with en high, then en falls and the source drops to 0.55 V 1 us later. Out falls by 21 mV to 24 mV in the first microsecond after en falls, the 0.45 V input drop moves it by a further 19 mV to 21 mV within 100 ns, and it then keeps drifting down by 1.2 mV/us to 2.2 mV/us (mean over 2.5 us), as the floating tail node of the OTA runs down through the input pair. These figures are from ``make notes`` at commit 89a01e1 on the extracted core at the four locked corners. In the same runs the OTA's PMOS source nodes were seen kicked about 0.45 V above vdd when en falls, which forward-biases their drain-to-well junctions for some microseconds. That has not been judged for injection or latch-up. In the wake testbench of the sign-off run, out started at 0 V with the source at 1.0 V and stayed within 0.14 mV of 0 V (ff_hot) for the 2 us with en low. After en rose, the output settled to 1 mV of the source in at most 329.5 ns.

Off-pad overdrive
~~~~~~~~~~~~~~~~~

When an off pad is driven past a rail, its T switch's middle node is shunted to vss, so the injected current flows into the shunt and not into the mux node. With channel 0 passing 1.0 V and off pad 1 driven through its 1 kOhm to -0.5 V or to VDD+0.5 V, the selected output moved by less than 1 uV at every corner (overdrive, at most 0.4 mV). A pad driven past the rails is an absolute-maximum condition (see above).

ESD
~~~

ESD is not simulated. The pad ring's primary ESD is modelled as 1 pF at each pad, and the secondary protection's clamps and 500 Ohm resistor are sized for the current that it lets through, but no discharge has been run.
