Grovix datasheet
================

Grovix is an eight-channel analog input multiplexer with a unity-gain buffer, placed in front of the sampling capacitor of a microcontroller's on-chip ADC. It is built on IHP SG13G2 with the thick-oxide sg13_hv devices only, for VDD from 3.0 V to 3.6 V and -40 C to 85 C. Each pad passes a secondary protection stage (a 500 Ohm rppd resistor with NMOS and PMOS clamps behind it), an 8:1 multiplexer of T switches selects one channel, and a PMOS-input folded-cascode OTA in unity feedback drives the 5 pF sampling load. A bypass switch can connect the mux node straight to out for sources that are low in impedance or outside the buffer's range, and a 7-bit trim DAC on the OTA's folding nodes takes the offset under a quarter of a 12-bit LSB. The OTA's NMOS sink is biased as a wide-swing cascode from one long, narrow diode, so it needs two overdrives of headroom rather than Vth plus two, and the gain holds at the bottom of the input range.

::

                1 kOhm                                  sel0..sel7
   source0 --/\/\--+-- in0 -[grovix_prot]- p0 --+           |
                   = 1 pF                       +-[grovix_mux8]-- mux --+--(+)
     ...                                        |  8 x grovix_tgate     |     [grovix_ota]-- out --+--+-- 5 pF
   source7 --/\/\--+-- in7 -[grovix_prot]- p7 --+                       |  +--(-)                  |  |
                   =                                                    |  +-----------------------+  |
                                                                        +------[grovix_bypass]--------+
                                                                           byp, en --> en_core
   ibias 10 uA --[grovix_bias]-- vbt vbp vcp vcn --> grovix_ota <--[grovix_trim]<-- trim0..trim6
                 +----------------------- grovix_core -----------------------+     en_core --> grovix_core

grovix16, the second product, has sixteen pads and selects on the same leaves and is described in its own section below. Every block is drawn. The macro grovix places the eight protections and T switches in a column beside grovix_core, with grovix_bypass on top of the column, and wires them with straight Metal2 and Metal3 lanes. Its figures come from the extracted macro, so the mux wire is the real one.

Ports
-----

============= ===================== =====================================================================
port          kind                  function
============= ===================== =====================================================================
vdd, vss      supply                3.0 V to 3.6 V, ground
in0 .. in7    analog input          pads, usable range 0.5 V to VDD-1.4 V
sel0 .. sel7  static logic input    one-hot channel select, high closes the channel
en            static logic input    high enables the bias and the OTA, low cuts every bias current and holds every inner node
byp           static logic input    high closes the bypass switch from the mux node to out and turns the OTA off, whatever en is
trim0..trim5  static logic input    offset trim magnitude, trim0 the least significant bit
trim6         static logic input    offset trim sign, high for a negative code, which lowers out
ibias         analog input          10 uA reference current pushed into the pin
out           analog output         buffered channel, drives 5 pF
============= ===================== =====================================================================

With en low and byp low, the ibias current still flows to vss through a power-down switch, and out is high-impedance. With every trim pin low (code 0) the trim adds no current, and the channel is exactly the untrimmed one.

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

In bypass, with byp and en high and channel 0 swept from 0 V to VDD while the off pads sit at 0 V and at VDD, no device sees more than VDD. 45 devices see more there than in any state without bypass, each 3.6 V at most: the clamps of every protection but that of pad 1, whose overdrive already reaches further, the NMOS halves of the T switches (pad side in those seven channels, mux side in all eight), channel 0's PMOS halves and shunt, the bypass NMOS, and the OTA's input quad and output-side NMOS cascode, whose gates follow the mux node and out up to VDD while the core is off. At trim codes 63 and -63, buffering over the input range, the trim's drain switches and its foldr sign switch see 3.35 V from gate to source, their gates at VDD and their sources on the summing node near 0.25 V, against 0.27 V at code 0. Like every rail-driven device they stand 0.3 V above the kit's 3.3 V rating only at the top of the supply range.

The listing comes from ``make listing`` on the tree of commit cbd24c7, on the schematic at ff_hot (build/listing/spec/listing/ff_hot, as listing.md and listing.csv), and holds 349 MOS devices. It gives every MOS device's largest gate-source, gate-drain and drain-source voltage with en high over the input range, with en low and out held at 0 V, at both overdrive points, at both injection points, in bypass from 0 V to VDD, and at trim codes 63 and -63. The vertical PNP of each protection is not in the listing.

Performance
-----------

The table below holds every row of the eight sign-off configurations, as judged in the runs of ``.ci/run`` on a clean clone of commit 4f82944, which ended SIGNOFF PASS for all eight. The rows of the seven configurations that were there before have the same figures as in the runs of commit a88d733. Min and max are taken over the corners of the row, typ is the tt value, and "worst at" is the corner nearest to or furthest past the limit. The source column says which netlist made each figure:

- extracted macro and leaves: testbenches of the whole channel simulate the extracted macro, and those of one block (ota_ac, sat, model, tgate_hold) its own extracted leaf (signoff/grovix.toml);
- extracted macro, core, protection, T switch or bypass switch: that drawn cell alone (signoff/grovix_macro.toml, grovix_core.toml, grovix_prot.toml, grovix_tgate.toml, grovix_bypass.toml);
- extracted sixteen-channel macro: grovix16 drawn and extracted whole (signoff/grovix16.toml, see grovix16 below);
- schematic: every block from its schematic (signoff/grovix_schematic.toml);
- model against ...: the model bench, which fits the Verilog-A model to that core at each corner.

The corners are tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ss_hot (ss, 3.0 V, 85 C), ff_hot (ff, 3.6 V, 85 C), and in signoff/grovix.toml also fs_cold_3v0 (fs, 3.0 V, -40 C). The passives follow the process (wcs at ss, bcs at ff). Offset rows give mean minus and plus three sigma of 30 fixed-seed mismatch samples at tt, and the leakage row is taken at 85 C at each corner, with the off pads at 0.5 V and at VDD-1.4 V. An off pad nearer VDD, as a bypass source may hold it, draws more through its T switch's pad-side devices, and with an off pad at VDD the current misses the 100 pA stretch row at ff_hot. The overdrive and injection shifts are far below the simulator's 1 uV voltage tolerance, so their figures are a bound of under 1 uV and not a measurement. The own rows of the bypass and trim stage are the bypass, trim and model_fall rows of the channel's configuration, and bypass_on_resistance and bypass_gating on the bypass switch alone. The offset row's extracted figures moved from -1.83 mV to 2.25 mV (commit 02d1130) and -2.77 mV to 2.48 mV (commit 0a15732) to -2.62 mV to 2.78 mV, because the drawn trim changed the order in which the extraction lists the devices, and the fixed-seed draws follow that order. The schematic's offset, on a netlist whose OTA only gained the trim, is -2.57 mV to 2.38 mV against -2.91 mV to 2.95 mV before, since the trim's devices take mismatch draws of their own.

.. include:: datasheet_table.rst

The plots below come from the runs of ``make plots`` at commit a88d733, and each PNG names its run in its metadata (Description). The target stopped at the trim histogram, whose script could not describe a run that holds only the macro's netlist. The script was mended and drew the histogram from the same runs, and the plots after it were drawn by hand with the target's own commands. Once the trim was redrawn, its histogram and the three layout pictures were drawn again with the target's own commands on the tree of commit cbd24c7; the other plots were not redrawn, and the rows behind them moved by under 1.2 % (Performance table).

The supply current is 265.3 uA at tt with en high, of which about 23 uA feeds the trim's replica and its gate drop, and 0.06 nA (ss_cold) to 42 nA (ff_hot) with en low (wake_off_current). The channel-change dip, the drop of out for about 1 ns when the selects change, was 10.6 mV to 13.3 mV (worst at ff_hot) in the scan testbench of the same run, against 11.7 mV to 14.4 mV before the T switch's halves were parted (commit 02d1130). It has no row.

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

The 30 mismatch samples of the whole channel's offset at 1.0 V, tt, schematic core (offset in signoff/grovix_schematic.toml, ``make plots``). The mean is -0.10 mV and sigma 0.82 mV, so mean minus and plus three sigma are -2.57 mV and 2.38 mV against the 7 mV limit, as in the table above. The extracted macro's samples are in the Offset trim section, beside the same samples after the trim. The runs outside CI at ss_cold and ff_hot are in the crossings and mismatch note, from before the trim.

Settling
~~~~~~~~

.. image:: step_model.png

The 1 V step from 0.55 V to 1.55 V through the whole channel at ff_hot, the corner where the model's settling time differs most from the transistors', with the extracted core and with the model in its place (model bench, ``make plots``). The output slews at about 9.6 V/us, overshoots by about 80 mV and settles to 1 mV in 159.4 ns. The model gives 160.9 ns.

Bypass
------

With byp high, grovix_bypass closes a transmission gate from the mux node to out and pulls en_core low, which turns the whole core off as en low would. The selected pad then drives the ADC's sampling capacitor through its own source, the rppd of the protection, the T switch and the bypass switch, from 0 V to VDD. The switch closes from byp alone, so bypass also works with en low, and the supply current is then only the core's off current. Bypass suits a source that is low in impedance, or one that must be converted outside the buffer's range of 0.5 V to VDD-1.4 V.

The path's resistance peaks where both halves of each transmission gate are weakest, about 2.0 V to 2.7 V depending on the corner. The bypass switch is a 10/0.6 um NMOS beside a 24/0.5 um PMOS, 0.68 kOhm at worst over 0 V to VDD at ss_hot, so most of the path is the source, the rppd and the T switch. The bypass_settle testbench finds the peak at each corner by drawing 10 uA from out over a sweep of the source, and then steps the source by 1 V up and back down three times: from 0.05 V, from 1 V below the peak up to the peak, and from the top of the range, VDD-0.05 V. The table gives the worst of the six edges. The bypass_mode testbench holds the source at 1.0 V, enters bypass from the buffer at 2 us and leaves it at 4 us.

=========== ============ ================ ================= ================ ================
corner      path's peak  path at the peak 1 V step to 1 mV  entering bypass  leaving bypass
=========== ============ ================ ================= ================ ================
tt          2.33 V       5.85 kOhm        274.0 ns          80.8 ns          310.1 ns
ss_cold     2.00 V       7.38 kOhm        335.6 ns          81.6 ns          311.8 ns
ss_hot      2.06 V       8.18 kOhm        369.6 ns          97.9 ns          323.2 ns
ff_hot      2.68 V       4.96 kOhm        233.6 ns          79.4 ns          307.2 ns
fs_cold_3v0 2.07 V       6.37 kOhm        276.5 ns          76.7 ns          301.9 ns
=========== ============ ================ ================= ================ ================

The path's resistance includes the 1 kOhm source. At every corner the slowest edge is the fall from the top of the range, which ends at VDD-1.05 V, close to the path's peak. Entering bypass takes out within 1 mV of the source, and leaving it restarts the OTA as a wake from en does, to 1 mV of the source. Both edges disturb out on the way. When byp rises, the core turns off with the same kick into out as when en falls, and out drops by 141 mV to 160 mV (ss_cold) for a few tens of ns before the switch pulls it back. When byp falls, the switch opens while the OTA starts, and the start-up drives out 587 mV to 619 mV (ss_cold) above the source for about 150 ns before the loop takes hold. An ADC must therefore not sample out within the leaving time of the table after byp falls. These excursions were read from the bypass_mode waveforms of the run at commit a88d733, and no row judges them. With no load current, out stays within 3.7 uV of the source from 0 V to VDD (bypass_static, ff_hot), whether en is high or low. The table's figures and the bypass_static figure come from the sign-off run of signoff/grovix.toml in ``.ci/run`` on a clean clone of commit cbd24c7, on the extracted macro; against the run at commit a88d733 only the leaving times moved, by about 9 ns, and their rows are in the performance table. The entering row needs out to leave the 1 mV band after byp rises and come back, so a switch that never closed, with out held on its load, would have no entering time and fail the row.

The selects and the rules for the source stay as in the buffer's mode. Note that in bypass the ADC's sampling charge is taken from the source itself, so the source must settle the sampling capacitor through about 5 kOhm to 8 kOhm within the ADC's sampling time.

Offset trim
-----------

The trim DAC, grovix_trim inside grovix_core, draws a binary-weighted current from one of the OTA's folding nodes. trim0 to trim5 set the magnitude in units of one LSB, and trim6 picks the node. With trim6 low the current is drawn from foldl and out rises, and with trim6 high it is drawn from foldr and out falls, so the code runs from -63 to +63 with trim6 as its sign. Code 0 draws no current.

The LSB current comes from a replica of the OTA's tail and input pair at one fortieth of its current, whose gates sit 40 mV apart. Its difference current is the pair's gm times 40 mV over 40, and fourteen unit fingers in a diode divide it, so one LSB moves the input by about 70 uV at every corner and temperature, where a current taken from the fixed reference would move by about -15 % at -40 C and +12 % at 85 C. Each bit is a count of 0.5/16 um unit fingers, matched to about 2.2 % a finger, and the replica's 40 mV holds its pair's threshold mismatch to about 4 % of the LSB. The replica and the DAC draw about 23 uA from vdd, and en low turns them off with the rest of the core.

The trim_step testbench sweeps the code from -63 to +63 on the core as a follower at 1.0 V, in eighth steps at reltol 1e-5, and reads the output at each code. The step is signed, from each code to the next one up, so a trim that goes backwards shows a step below zero. At the corners, without mismatch:

=========== ========= ============= ============== ============== ================
corner      LSB       largest step  smallest step  range upwards  range downwards
=========== ========= ============= ============== ============== ================
tt          70.9 uV   0.071 mV      0.070 mV       4.47 mV        4.47 mV
ss_cold     76.6 uV   0.077 mV      0.076 mV       4.83 mV        4.83 mV
ss_hot      77.7 uV   0.078 mV      0.077 mV       4.90 mV        4.90 mV
ff_hot      65.4 uV   0.065 mV      0.065 mV       4.12 mV        4.12 mV
fs_cold_3v0 70.4 uV   0.071 mV      0.070 mV       4.43 mV        4.43 mV
=========== ========= ============= ============== ============== ================

Over 30 mismatch samples at tt every step is above zero and at most 0.15 mV, and the range is at least 3.5 mV either way, in each sample (the rows trim_step_mismatch, trim_monotonic_mismatch and trim_range_mismatch):

============================== ===================== ===================== ===============
figure, each of 30 samples     extracted core        schematic core        limit
============================== ===================== ===================== ===============
LSB                            66.3 uV to 77.3 uV    65.6 uV to 76.9 uV
largest step                   0.072 mV to 0.092 mV  0.072 mV to 0.107 mV  0.15 mV at most
smallest step                  0.047 mV to 0.075 mV  0.048 mV to 0.072 mV  above 0
smaller range either way       4.17 mV to 4.87 mV    4.13 mV to 4.84 mV    3.5 mV at least
============================== ===================== ===================== ===============

The LSB's sigma over the samples is 3.6 % (extracted) and 3.5 % (schematic). All these figures are from the runs of ``.ci/run`` on a clean clone of commit cbd24c7, the extracted core in signoff/grovix.toml and the schematic core in signoff/grovix_schematic.toml. The crossings in the crossings note are older than this trim.

Trim procedure
~~~~~~~~~~~~~~

The trim is meant for final test, once a part, at room temperature. We would run it like this:

1. Hold en high and byp low, select a channel and drive its pad with a known level near 1.0 V from a low-impedance source. Set every trim pin low (code 0).
2. Measure the offset, out minus the pad's level. With a 12-bit converter at 3.3 V the LSB is about 0.8 mV, so the offset has to be averaged over many conversions, or taken with the tester's own meter.
3. Set trim6 high if the offset is positive and low if it is negative.
4. For each of trim5 down to trim0, set the bit high and measure again. Keep the bit if the offset still has the sign it had at code 0, and set it low otherwise.
5. Compare the offset of the code found with that of the next code up in magnitude, and keep the closer one.
6. Store the seven bits in the microcontroller's nonvolatile memory and drive trim0 to trim6 from a register at every start-up. The pins are static, so the code must not change during a conversion.

The trim_search testbench runs exactly this search on the extracted macro for each of the offset testbench's 30 mismatch samples at tt, then measures the same code with the source at 0.5 V and at VDD-1.4 V, and at 1.0 V at -40 C and at 85 C, in the same run:

=========================================== ============================ ===================== ===========
figure, 30 samples at tt                    mean minus and plus 3 sigma  least and largest     limit
=========================================== ============================ ===================== ===========
offset at code 0, 1.0 V                     -2.49 mV to 2.02 mV          -2.16 mV to 1.11 mV   7 mV
offset at the code found, 1.0 V             -0.062 mV to 0.061 mV        -0.037 mV to 0.034 mV 0.2 mV
the same code, source at 0.5 V              0.047 mV to 0.171 mV         0.072 mV to 0.147 mV
the same code, source at VDD-1.4 V (1.9 V)  -0.201 mV to -0.078 mV       -0.176 mV to -0.106 mV
the same code at -40 C, 1.0 V               -0.100 mV to 0.114 mV        -0.063 mV to 0.078 mV 0.5 mV
the same code at 85 C, 1.0 V                -0.072 mV to 0.061 mV        -0.044 mV to 0.042 mV 0.5 mV
=========================================== ============================ ===================== ===========

The codes found run from -15 to +31. At 1.0 V the trimmed offset is under one LSB of the trim and under a tenth of a 12-bit LSB at 3.3 V, and with the same code it stays under a sixth of that LSB from -40 C to 85 C, because the trim's LSB follows the pair's gm. Over the input range the channel's systematic offset moves the trimmed figure by about +0.11 mV at 0.5 V and -0.14 mV at VDD-1.4 V, so across the range the trimmed offset stays within 0.21 mV, about a quarter of a 12-bit LSB. A trim found at the level where the ADC's accuracy matters most takes that part out at that level. The 0.5 V and VDD-1.4 V figures have no row. They come from the same runs as the table above.

.. image:: trim_histogram.png

The same 30 samples at code 0 and at the code that the search found (trim_search in signoff/grovix.toml, extracted macro, tt). The plot comes from the trim_search run and doc/plot_trim.py of ``make plots``, run on the tree of commit cbd24c7.

Model
-----

model/grovix_ota.va is a behavioural model of grovix_core for OpenVAF, with the same pins. It is written as continuous equations, with no events, so ngspice's timestep control sees every edge:

- input pair: :math:`i_{in} = i_{tail} \tanh\left(g_m (V_{inp} - V_{inn} + v_{os} + s_{trim} n) / i_{tail}\right)`, where :math:`n` is the trim code from -63 to 63
- gate charge of the pair's off side: :math:`q = c_{gate} \, \mathrm{softplus}(V_{inn} - V_{inp} - i_{tail}/g_m)`, taken from inn
- folding node, held as an input-referred voltage :math:`u`: :math:`g_m \tau_2 \, du/dt = i_{in} - i_{out}`, with a soft clamp at :math:`\pm v_{fold}`
- cascode: :math:`i_{out} = i_{source} \tanh(g_m u / i_{source})` for :math:`u \ge 0`, and :math:`g_m u` below zero, where the sink follows the pair through the NMOS mirror
- output: :math:`i_{out}` into out, less :math:`(g_m / a_0)(V_{out} - v_{ref})`, with soft limits at :math:`v_{low}` and :math:`V_{DD} - v_{high}`
- en: a smooth switch at half of VDD on the input current and output conductance, and ibias loads the pin with :math:`r_{bias}`

In small signal this is a one-pole OTA with a second pole :math:`\tau_2`. In large signal it slews up at :math:`i_{source}` and down at :math:`i_{tail}` into the load, and the folding node winds up while the output rises, because the cascode passes at most :math:`i_{source}`. The overshoot after a rising step comes from that wind-up. In the transistors the right folding node charges from 0.24 V to about 2.2 V during the step, with the output-side cascode cut off, and must discharge before the output stops rising (see the design failures note). On a falling step the inn side of the pair turns off, and its gates, which see the tail through the accumulated channel, take their charge from inn. That is the :math:`c_{gate}` term, which pulls out down at once and then loads it while it slews.

The model bench (bench/model.py, in every configuration's run) fits each parameter at each corner from runs of the core alone, in unity feedback through 1.5 kOhm into 5 pF, on the same netlist that the configuration simulates:

- a0, the unity-gain frequency and the phase margin from the loop gain at 1.0 V (Tian), then :math:`\tau_2 = \tan(90^\circ - PM) / (2\pi f_u)` and :math:`g_m = 2\pi f_u C_L \sqrt{1 + (2\pi f_u \tau_2)^2}`;
- vos, vlow and vhigh from an open-loop dc sweep of plus and minus 20 mV around inn at 1.0 V;
- isource from the 20 % to 80 % slew of a step from 0.55 V to 1.55 V, and itail from the slew of the step back into the load and cgate;
- cgate by 14 halvings, so that the model's falling step reaches its midpoint when the transistors' does;
- vfold by 14 halvings, so that the model's overshoot on the rising step matches the transistors';
- trim_step from the core as a follower at code +63 and -63.

It then runs the channel's settle stimulus, taken from the settle testbench, once with the transistors and once with the model in place of grovix_core, then the same step falling, and prints the error of the 1 mV settling time after each edge. The fitted parameters of the extracted core:

.. include:: model_table.rst

The model tracks the rising step within 0.92 % at every corner on the extracted core and within 1.17 % on the schematic, and the falling step within 1.42 % and 0.68 % (the rows model, model_schematic and model_fall). Before the gate charge was modelled it undershot by 28 mV on the falling step against the transistors' 3.2 mV at tt. Its undershoot after the core's falling step is still about 1.7 times the transistors' (5.2 mV to 8.3 mV against 3.0 mV to 4.9 mV), but it enters the 1 mV band of the channel within 1.3 ns of them. The undershoot columns come from the core's own step in the fit, and the settling columns from the whole channel. It has no input capacitance, no input common-mode limit, no supply rejection, no noise and no start-up behaviour, so the wake and channel-change figures must come from the transistors, and the bypass switch is not part of it.

Layout
------

.. image:: grovix_layout.png

The macro grovix measures 157.2 um by 240.5 um, 37803 um2 against the 40000 um2 budget, with 2921 fF of extracted wiring capacitance (grovix.area_um2 and grovix.wiring_fF of the signoff/grovix_macro.toml run at commit cbd24c7, which passed DRC, LVS and the LEF check). The eight channels stand in a column on the left, each a protection and a T switch side by side, with every other row mirrored so that rails of the same net abut, and grovix_bypass sits on top of the column. Seven vertical Metal3 lanes between the column and grovix_core carry vdd, vss, the mux node, out, en, en_core and ibias. The trim DAC fills space in the core that was empty before, so the core kept its size and its wiring grew from 1145 fF to 1765 fF.

================ ========================== ========= ===========================
cell             size                       area      extracted wiring
================ ========================== ========= ===========================
grovix           157.2 um by 240.5 um       37803 um2 2921 fF
grovix_core      91.8 um by 240.5 um        22084 um2 1771 fF
grovix_prot      29.9 um by 28.0 um         837 um2   36.5 fF
grovix_tgate     27.4 um by 28.0 um         766 um2   96.0 fF
grovix_bypass    21.4 um by 12.2 um         261 um2   36.2 fF
================ ========================== ========= ===========================

The figures come from the runs of ``.ci/run`` on a clean clone of commit cbd24c7. In grovix_core the input quad is common-centroid with dummies, the bottom NMOS pair and the PMOS sources are interdigitated, and guard rings hold every N+ area within 17.1 um of a substrate tie (LU.b, at most 20 um); the farthest points are the ends of the trim's 16 um fingers. The trim's sinks, its unit diode and its difference mirror stand upright, a column a finger, in two rows about one substrate tie, the lower row the upper one turned by 180 degrees, so that each is point-symmetric about the array's centre, and the replica pair stands ABBA between dummies.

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
byp            Metal2   left edge, above the channels       INPUT, SIGNAL
trim0 .. trim6 Metal3   bottom edge                         INPUT, SIGNAL
ibias          Metal3   bottom edge                         INPUT, ANALOG
vdd, vss       Metal3   along their lanes                   INOUT, POWER and GROUND
============== ======== =================================== ========================

``make layout`` builds the GDS of every drawn cell and the macro's LEF abstract (build/lef/grovix.lef) from the macro's GDS, with every pin on its own metal and every other piece of metal under OBS. Neither is committed.

grovix16
--------

grovix16 is the sixteen-channel form of Grovix. It holds sixteen grovix_prot and grovix_tgate leaves (grovix_mux16 writes the sixteen T switches out), grovix_bypass and grovix_core, connected as in grovix with inn on out. Every pin of grovix carries over, and in8..in15 and sel8..sel15 are added. The selects are static and one-hot across all sixteen channels. Normal operation, the bypass, the trim and the power-down are exactly those of grovix.

.. image:: grovix16_layout.png

The left half is the macro grovix as drawn, with channels 0 to 7 and the bypass switch. A second column of eight channels stands on the right of grovix_core, mirrored left to right so that its pads and selects face the right edge, with channel 8 at the foot and channel 15 at the top. Between the core and that column three Metal3 lanes carry mux, vss and vdd, and three Metal4 wires cross the core to the lanes of the same nets on the left. The core is drawn on Metal1 to Metal3 alone, so Metal4 crosses it without meeting any of its wires. The mux wire crosses level with the core's inp, 97 um long, and the power wires, 2 um wide, run 3 um inside the bottom and top edges.

The macro measures 219.3 um by 240.5 um, 52753 um2 against the 56000 um2 budget, with 4038 fF of extracted wiring capacitance (grovix16.area_um2 and grovix16.wiring_fF of the run of signoff/grovix16.toml at commit cbd24c7, which passed DRC, LVS and the LEF check). ``make layout`` builds its LEF abstract, build/lef/grovix16.lef, from its GDS.

============== ======== ========================================= ========================
pins           layer    place                                     LEF direction and use
============== ======== ========================================= ========================
in0 .. in7     Metal2   left edge, one a channel row              INPUT, ANALOG
in8 .. in15    Metal2   right edge, one a channel row             INPUT, ANALOG
sel0 .. sel7   Metal3   left edge, one a channel row              INPUT, SIGNAL
sel8 .. sel15  Metal3   right edge, one a channel row             INPUT, SIGNAL
out            Metal3   top edge                                  OUTPUT, ANALOG
en             Metal3   top edge                                  INPUT, SIGNAL
byp            Metal2   left edge, above the channels             INPUT, SIGNAL
trim0 .. trim6 Metal3   bottom edge                               INPUT, SIGNAL
ibias          Metal3   bottom edge                               INPUT, ANALOG
vdd, vss       Metal3   along their lanes left of the core        INOUT, POWER and GROUND
============== ======== ========================================= ========================

signoff/grovix16.toml judges the drawn macro on its own extraction, at the four corners of the locked limits, with the rows that the channel count can move: every channel passing its pad, settling on the farthest channel, the off-pad leakage at 85 C, the area and the LEF's pins (rows function16, settle_far, leakage16, macro_area and lef_pin_kinds of the table above). The other rows are those of grovix, whose core and leaves are the same cells. There is no injection row. The simulator has no substrate, so an injecting pad moves out by the same amount wherever it sits, and grovix's rows hold the electrical case.

Channel 8 is the farthest from the core's inp along the mux wire, 137 um down its lane and 97 um across the core. With it the mux node carries 325 fF of extracted wiring against 195 fF in grovix (the capacitors on the net in the settle16 netlist at tt, commit 4f82944), and the 1 V step settles within 0.5 ns of channel 0 of grovix at every corner:

=========== =================================== ===================================
corner      grovix16, channel 8 (settle_far)    grovix, channel 0 (macro_settle)
=========== =================================== ===================================
tt          157.2 ns                            157.0 ns
ss_cold     154.7 ns                            154.3 ns
ss_hot      163.5 ns                            163.1 ns
ff_hot      159.8 ns                            159.6 ns
=========== =================================== ===================================

The current into an off pad at 0.5 V or at VDD-1.4 V is the same as in grovix to the last printed digit (56.3 pA at ff_hot and 85 C), since each off pad sees the same protection and T switch at the same voltages. In the scan, each pad selected for 1 us in turn from 0.55 V at in0 to 1.55 V at in15, all sixteen channels came within 10 mV of their pads at every corner. The dip of out at a channel change was 8.0 mV (ss_cold) to 10.3 mV (ff_hot), less than grovix's 10.6 mV to 13.3 mV because the larger mux node takes the switches' charge. It has no row.

The layout fault of the configuration labels each select of the right column with its neighbour's number (sel8 on channel 9, sel9 on channel 8, and so on up the column), and lvs finds the nets of the right column's switches wired differently.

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

Through both en edges no inner node goes more than 0.123 V beyond a rail (en_edge_excursion, ss_cold, at most 0.3 V, run at commit cbd24c7), where the PMOS source nodes went 0.32 V to 0.47 V above vdd before they were held. The probed nodes include the trim's replica source, its gate, its unit diode and its summing node. In the wake testbench of the sign-off run at commit a88d733, out started at 0 V with the source at 1.0 V and stayed within 0.24 mV of 0 V (ff_hot) for the 2 us with en low, with no helper resistance on any node. After en rose, the output settled to 1 mV of the source in at most 327 ns. From out near VDD the start-up takes longer.

Off-pad overdrive
~~~~~~~~~~~~~~~~~

When an off pad is driven past a rail, its T switch's middle node is shunted to vss, so the injected current flows into the shunt and not into the mux node. With channel 0 passing 1.0 V and off pad 1 driven through its 1 kOhm to -0.5 V or to VDD+0.5 V, the selected output moved by less than 1 uV at every corner (overdrive, at most 0.4 mV). A pad driven past the rails is an absolute-maximum condition (see above).

Injection
~~~~~~~~~

An off pad may take 2.5 mA either way, the figure that microcontroller datasheets rate an analog pin for. Current pushed into the pad flows through the emitter-base junction of the protection's vertical PNP to vdd, and current drawn out of the pad through an active clamp to vss: a small sense NMOS sees the protection node fall below vss and an inverter turns on a 10/0.6 um NMOS, which sits at Vgs = 0 in normal operation and so adds no leakage. The T switch's 20/0.6 um shunt then keeps the middle node within 25 mV of vss.

In the inject testbench channel 0 passes 1.0 V, and a current source draws 2.5 mA out of off pad 1 and then pushes 2.5 mA into it. The table gives the corner range of the sign-off run at commit a88d733 (secondary alone, the pad's primary modelled as 1 pF) and of ``make notes`` at commit 6c4682c with the kit's pad-ring diodes (diodevdd_2kv and diodevss_2kv) at the pad:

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
