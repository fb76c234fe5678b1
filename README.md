# Grovix

Grovix is an eight-channel analog input multiplexer with a unity-gain buffer, placed in front of a microcontroller's on-chip ADC. It is built on IHP SG13G2 with the thick-oxide sg13_hv devices only, for VDD from 3.0 V to 3.6 V and -40 C to 85 C. Each pad passes a secondary protection stage, an 8:1 multiplexer of T switches picks one channel, and a PMOS-input folded-cascode OTA in unity feedback drives the 5 pF sampling capacitor of the ADC. Every block is drawn with the kit's PCells, and the macro grovix places the eight protected channels in a column beside grovix_core, the OTA with its bias generator and offset trim. The channel is judged on the extracted macro, and a LEF abstract is built from its GDS.

Two modes sit beside the buffer. With byp high a bypass switch connects the mux node straight to out and the core is turned off, so a low-impedance source anywhere from 0 V to VDD reaches the ADC. A 7-bit trim DAC (a sign bit and six magnitude bits) draws a binary-weighted current from one of the OTA's folding nodes, with an LSB of about 70 uV at the input, which a factory trim uses to take the offset under a quarter of a 12-bit LSB. The trim's LSB current comes from a small replica of the OTA's tail and input pair, so it follows the pair's gm over process and temperature.

grovix16 is the second product, a sixteen-channel macro built from the same leaves. It carries every pin of grovix and adds in8..in15 and sel8..sel15. A second column of eight channels stands on the core's right, mirrored so that its pads face the right edge, and its mux wire reaches the core's input across the core on Metal4.

The OTA's NMOS sink is the point of the design. A classic cascode sink needs Vth plus two overdrives and drops into triode near the bottom of the range. We bias the NMOS cascodes from a long, narrow diode of about one fifth the W/L of the bottom devices at equal current density, so the sink needs two overdrives and a margin, and a saturation row holds that margin at every corner.

Each channel's T switch is two transmission gates in series whose middle node is shunted to vss while the channel is off. A pad driven past a rail then pushes its current into the shunt and not into the mux node, so the selected channel stays put. The select logic opens the shunt before either gate closes and closes it only after both have opened. Each protection holds its node within 1.0 V of the rails with 2.5 mA injected either way: a vertical PNP carries current pushed into the pad to vdd, and an active NMOS clamp, off at Vgs = 0 in normal operation, carries current drawn out of it to vss.

```
              1 kOhm                                 sel0..sel7
 source0 ──/\/\──┬── in0 ─[grovix_prot]─ p0 ──┐          │
                 = 1 pF                       ├─[grovix_mux8]── mux ──┬──(+)
   ...                                        │   8 x grovix_tgate    │     [grovix_ota]── out ──┬──┬── 5 pF
 source7 ──/\/\──┬── in7 ─[grovix_prot]─ p7 ──┘                       │  ┌──(-)                  │  │
                 =                                                    │  └───────────────────────┘  │
                                                                      └──────[grovix_bypass]────────┘
                                                                         byp, en ──> en_core
 ibias 10 uA ──[grovix_bias]── vbt vbp vcp vcn ──> grovix_ota <──[grovix_trim]<── trim0..trim6
               └─────────────────────── grovix_core ───────────────────────┘     en_core ──> grovix_core
```

## Ports

| port | kind | LEF direction and use | function |
|---|---|---|---|
| vdd, vss | supply | INOUT, POWER and GROUND | 3.0 V to 3.6 V, ground |
| in0 .. in7 | analog input | INPUT, ANALOG | pads, usable range 0.5 V to VDD-1.4 V through the buffer and 0 V to VDD in bypass |
| sel0 .. sel7 | static logic input | INPUT, SIGNAL | one-hot channel select, high closes the channel |
| en | static logic input | INPUT, SIGNAL | high enables the bias and the OTA; low cuts every bias current, holds every inner node at a rail and leaves out high-impedance |
| byp | static logic input | INPUT, SIGNAL | high closes the bypass switch from the mux node to out and turns the core off, whatever en is |
| trim0 .. trim5 | static logic input | INPUT, SIGNAL | offset trim magnitude, trim0 the least significant bit, about 70 uV a step |
| trim6 | static logic input | INPUT, SIGNAL | offset trim sign; low draws the trim current from foldl and raises out, high draws it from foldr and lowers out |
| ibias | analog input | INPUT, ANALOG | 10 uA reference current pushed into the pin |
| out | analog output | OUTPUT, ANALOG | buffered channel, drives 5 pF |

With en low, the ibias current still flows, through a power-down switch to vss. With every trim pin low the trim adds no current.

grovix16 has the same ports with sixteen pads and selects, in0..in15 and sel0..sel15, with the same LEF directions and uses. Its selects are one-hot across all sixteen, as in grovix.

## Results

The figures come from the runs of `.ci/run` on a clean clone of commit cbd24c7, which ended SIGNOFF PASS for all eight configurations. Against the runs of commit 4f82944, the redesigned trim moved the offset (its fixed-seed draws follow the extraction's device order), the supply current (by 7.7 uA), the start-up and the time to leave bypass (by about 9 ns), the off current at ff_hot (46 nA to 42 nA) and the trim's own rows. Every other row's worst figure moved by under 1.2 %, except the bypass error, whose sweep now reaches both rails (0.0024 mV to 0.0037 mV), and the rows below the simulator's voltage tolerance. In signoff/grovix.toml the whole-channel benches simulate the extracted macro (capacitance only), so the mux wire is the drawn one, and the benches of one block (ota_ac, sat, model, tgate_hold, trim_step) its own extracted leaf. The runs cover the corners tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ss_hot (ss, 3.0 V, 85 C), ff_hot (ff, 3.6 V, 85 C) and the crossing fs_cold_3v0 (fs, 3.0 V, -40 C). Where gives the corner of the worst case. doc/datasheet.rst has min, typical and max of every row of every configuration, the schematic's among them, with the plots and the application notes.

| figure | specification | worst, extracted | where |
|---|---|---|---|
| open-loop gain, worst of inputs 0.5 V, 1.0 V, VDD-1.4 V | 62 dB or more | 67.7 dB | ss_hot, 0.5 V |
| unity-gain frequency into 5 pF | 8 MHz or more | 14.3 MHz | ss_hot |
| phase margin | 60 deg or more | 63.9 deg | ss_cold |
| follower gain error, 100 mV windows | 0.2 % or less | 0.033 % | ss_hot |
| offset, mean plus and minus 3 sigma, 30 samples | within 7 mV | -2.49 mV to 2.02 mV | tt |
| settling of a 1 V step to 1 mV | 400 ns or less (300 ns stretch) | 163 ns | ss_hot |
| supply current | 600 uA or less | 265 uA | tt |
| off-channel pad leakage at 85 C, off pads at 0.5 V and VDD-1.4 V (stretch) | 100 pA or less | 56.3 pA | ff_hot |
| saturation margin of the OTA's signal path | 0 mV or more | 68.4 mV | fs_cold_3v0 |
| channels passed by the scan | 8 | 8 | every corner |
| Verilog-A model's 1 mV settling time against the transistors' | 15 % or less | 0.91 % | ff_hot |
| start-up from en, out starting at 0 V | 2000 ns or less | 337 ns | ss_hot |
| supply current with en low | 1 uA or less | 0.042 uA | ff_hot |
| output with en low | 50 mV or less | 0.24 mV | ff_hot |
| output after the wake step | 10 mV or less | 0.077 mV | ff_hot |
| shift of the selected output with an off pad overdriven | 0.4 mV or less | below 0.001 mV | ff_hot |
| rising slew of the core, fitted for the model | 4 V/us or more | 9.52 V/us | ss_hot |
| shift of the selected output with 2.5 mA into or out of an off pad | 0.25 mV or less | below 0.001 mV | ff_hot |
| protection node beyond the rail it is pushed past, 2.5 mA | 1.0 V or less | 0.955 V | ss_cold |
| shift of the mux node, off T switch with its pad side 1.0 V beyond a rail | 0.25 mV or less | below 0.001 mV | ff_hot |
| largest excursion of an inner core node beyond a rail, en edges | 0.3 V or less | 0.123 V | ss_cold |
| bypass: out minus the source, 0 V to VDD | 0.1 mV or less | 0.0037 mV | ff_hot |
| bypass: 1 V step settling to 1 mV, one step ending at the path's peak | 400 ns or less | 370 ns | ss_hot |
| bypass: entering, out within 1 mV of the source | 400 ns or less | 98 ns | ss_hot |
| bypass: supply current | 1 uA or less | 0.042 uA | ff_hot |
| bypass: leaving, the OTA's start-up to 1 mV | 2000 ns or less | 323 ns | ss_hot |
| bypass: output after leaving | 10 mV or less | 0.077 mV | ff_hot |
| trim: largest step from a code to the next up | 0.15 mV or less | 0.078 mV | ss_hot |
| trim: smallest step from a code to the next up | above 0 | 0.065 mV | ff_hot |
| trim: range either way | 3.5 mV or more | 4.12 mV | ff_hot |
| trim: largest step, in each of 30 mismatch samples | 0.15 mV or less | 0.092 mV | tt |
| trim: smallest step, in each of 30 mismatch samples | above 0 | 0.047 mV | tt |
| trim: range either way, in each of 30 mismatch samples | 3.5 mV or more | 4.17 mV | tt |
| trim: offset at the code found, mean plus and minus 3 sigma, 30 samples | within 0.2 mV | -0.062 mV to 0.061 mV | tt |
| trim: the same codes at -40 C and at 85 C | within 0.5 mV | -0.100 mV to 0.114 mV | tt |
| Verilog-A model's 1 mV settling time after the falling step | 15 % or less | 1.40 % | ff_hot |

The rows after the start-up row are the project's own, from the stages beyond the specification. Three hold the wake bench to the disabled state, so a channel that ignores en, or never starts, can't pass the start-up row. The overdrive row drives off pad 1 through its 1 kOhm to -0.5 V and to VDD+0.5 V while channel 0 passes 1.0 V, and the injection rows draw 2.5 mA out of that pad and push 2.5 mA into it. Their shifts are below the simulator's default voltage tolerance of 1 uV, so the table gives them as a bound. The tgate_hold row judges the T switch at the limit that the clamp row allows, and the en edge row every probed node of the core through 2 us with en low. The slew row holds the rising slew that the model bench fits. The bypass rows run with byp high on the extracted macro, whose path is the source's 1 kOhm, the rppd, the T switch and the bypass switch, and the path's peak lies at 2.00 V to 2.68 V (8.18 kOhm at ss_hot). The trim rows sweep the code from -63 to 63 on the core, at the corners and over 30 mismatch samples at tt, with the step from each code to the next one up signed, so that a trim that goes backwards fails; and they search each mismatch sample's code on the channel as a factory trim would, then keep that code at -40 C and 85 C in the same run. The same run measures that code with the source at 0.5 V and at VDD-1.4 V, where the trimmed offset is 0.047 mV to 0.171 mV and -0.201 mV to -0.078 mV (mean minus and plus 3 sigma, no row). In the same run the scan bench printed a dip of out at a channel change of 10.6 mV to 13.3 mV (ff_hot), against 11.7 mV to 14.4 mV in the run of commit 02d1130. It lasts about 1 ns and has no row.

The extracted channel's offset moved from -2.77 mV to 2.48 mV in the run of commit 0a15732 to -2.62 mV to 2.78 mV with the first trim, and to -2.49 mV to 2.02 mV with the redrawn one. Each drawn trim changed the order in which the extraction lists the core's devices, and with a fixed seed the 30 samples' draws follow that order, as they did when the protection and T switch were redrawn (-1.83 mV to 2.25 mV at commit 02d1130). The schematic's offset moved from -2.91 mV to 2.95 mV to -2.57 mV to 2.38 mV when the first trim's devices took draws of their own, and the redesign left it there.

The model, model/grovix_ota.va, is fitted at each corner by the model bench (bench/model.py) from runs of the core alone: gain, unity-gain frequency and phase margin from its loop gain, offset and output range from an open-loop sweep, and slew rates, overshoot and the gate charge of the pair's off side from a step, and the trim's step from a sweep of the sign bit. It then runs the settle bench's stimulus on the channel, rising and falling, with the transistors and with the model in place of grovix_core. The datasheet gives its equations and fitted parameters.

| configuration | what it judges | run at commit cbd24c7 |
|---|---|---|
| signoff/grovix.toml | every row of the specification and the channel's own rows, on the extracted macro and leaves | 37 rows passed |
| signoff/grovix_macro.toml | the drawn macro: drc, lvs, extraction, the LEF check, the LEF's pin directions and uses, the space beside wide lines, settle on the macro alone and its area | settle 163 ns (ss_hot), 37803 um2 against 40000, no wrong pin of 29 |
| signoff/grovix16.toml | the drawn sixteen-channel macro: drc, lvs, extraction, the LEF check, the LEF's pin directions and uses, the space beside wide lines, the scan of all sixteen channels, settle on channel 8, off-pad leakage at 85 C and its area | 16 channels at every corner, settle 164 ns (ss_hot), 56.3 pA (ff_hot), 52753 um2 against 56000, no wrong pin of 45, lvs catches the crossed selects |
| signoff/grovix_core.toml | the drawn core: drc, lvs, extraction, its gain and two layout rules | 67.7 dB (ss_hot), lvs catches the quad fault |
| signoff/grovix_prot.toml | the drawn protection: drc, lvs, extraction, its pad leakage at 85 C, pad from 0 V to VDD (100 pA), and its n-well ring | 53.3 pA (ff_hot), every N+ area in the ring |
| signoff/grovix_tgate.toml | the drawn T switch: drc, lvs, extraction, its on-resistance over the input range (2 kOhm), the ties between a and b, and the space beside wide lines | 1.70 kOhm (ss_hot), no open pair, lvs catches the shunt drawn onto the pad side |
| signoff/grovix_bypass.toml | the drawn bypass switch: drc, lvs, extraction, its on-resistance from 0 V to VDD with byp high (1.8 kOhm), and en_core and the switch at the four settings of en and byp | 0.68 kOhm (ss_hot), no wrong setting |
| signoff/grovix_schematic.toml | saturation, offset, the model, the off current, injection_hold and the trim's step and range on the schematic, at the corners and over 30 samples, with the circuit faults | all five faults caught |

The circuit faults of signoff/grovix_schematic.toml were caught with: saturation -694 mV at ss_hot with the vcn diode unscaled, off current 267 uA at ff_hot with en ignored, a fitted slew of 1.68 V/us at ss_hot with the vbp diode drawn five times too wide, a mux node shift of 68 mV at ff_hot with the T switch's shunt back at its first-cut 2/0.6 um, and a trim step of 1.32 mV at ss_hot with the sinks of trim4 and trim5 swapped. The core's layout fault, the input quad's drains swapped, is caught by lvs in signoff/grovix_core.toml, grovix16's, the right column's selects each labelled with its neighbour's number, by lvs in signoff/grovix16.toml, and the T switch's, the pad PMOS's gate strap 0.21 um from its ring, by wide_line_space in signoff/grovix_tgate.toml. The crossings outside CI are in doc/crossings.rst, from `make crossings` at commit a88d733, and the mismatch runs there are older than the trim.

### grovix16

signoff/grovix16.toml judges the drawn sixteen-channel macro on its own extraction, with the rows that the channel count can move. Every other row of grovix holds for grovix16 too, because its core and leaves are the same cells. There is no injection row, since the simulator has no substrate and an injecting pad moves out by the same amount wherever it sits. The configuration has its own corners, the four of the locked limits, and its limits are its own.

| figure | limit | worst, extracted | where |
|---|---|---|---|
| channels within 10 mV of their own pad, each selected for 1 us | 16 | 16 | every corner |
| settling of a 1 V step from 0.55 V to 1.55 V to 1 mV on channel 8 | 400 ns or less | 163.5 ns | ss_hot |
| current into an off pad at 85 C, off pads at 0.5 V and at VDD-1.4 V | 100 pA or less | 56.3 pA | ff_hot |
| bounding box of the macro | 56000 um2 or less | 52753 um2 | |

Channel 8, at the foot of the right column, is the farthest from the core's inp along the mux wire: 137 um down its lane and 97 um across the core. The mux node carries 325 fF of extracted wiring capacitance against 195 fF in grovix (the sum of the capacitors on the net in the settle16 netlist at tt), and channel 8 of grovix16 settles within 0.5 ns of channel 0 of grovix at every corner (163.5 ns against 163.1 ns at ss_hot). The current into an off pad at 0.5 V or at VDD-1.4 V is the same as grovix's to the last printed digit, because each off pad sees the same protection and T switch at the same voltages. In the scan the dip of out at a channel change was 8.0 mV (ss_cold) to 10.3 mV (ff_hot), less than grovix's 10.6 mV to 13.3 mV, because the mux node carries more capacitance.

The scan is one command bench, bench/scan16.py. It writes four decks of four 1 us slots each and runs them side by side, one ngspice with one thread each, in folders of their own, and adds up the channels that pass. Each deck starts from the nodesets of bench/start16.inc with its first channel closed. In the CI run above the four decks of a corner took 334 s to 382 s each, at the lower priority, while the other configurations ran beside them, against 118 s to 135 s at normal priority in the run of commit 4f82944.

## Layout

![grovix](doc/grovix_layout.png)

layout/grovix_core.py, layout/grovix_prot.py, layout/grovix_tgate.py and layout/grovix_bypass.py draw the four leaves with the kit's PCells in klayout.db, with a small shared module (layout/common.py) that loads the kit's PCells and holds what the cells share: the finger geometry of the devices, and the Metal2 tracks, Metal3 trunks and rails of the cells of the column. layout/grovix.py places the eight channels in a column beside the core, each a protection and a T switch side by side, with every other row mirrored so that rails of the same net abut, puts the bypass switch on top of the column, and joins them with seven straight Metal3 lanes (vdd, vss, mux, out, en, en_core, ibias). The trim pins leave the core on Metal3 at the bottom edge, and byp crosses to the left edge on Metal2. layout/lef.py writes the macro's LEF from its GDS. `make layout` builds all of them into build/, and nothing there is committed. The picture is rendered from the GDS by layout/plot.py.

| cell | size | area | extracted wiring capacitance |
|---|---|---|---|
| grovix | 157.2 um by 240.5 um | 37803 um2 | 2921 fF |
| grovix_core | 91.8 um by 240.5 um | 22084 um2 | 1771 fF |
| grovix_prot | 29.9 um by 28.0 um | 837 um2 | 36.5 fF |
| grovix_tgate | 27.4 um by 28.0 um | 766 um2 | 96.0 fF |
| grovix_bypass | 21.4 um by 12.2 um | 261 um2 | 36.2 fF |

layout/grovix16.py draws grovix16 from the same script: it places the macro grovix and adds a second column of eight channels on the core's right, mirrored left to right so that its pads and selects face the right edge, with channel 8 at the foot and channel 15 at the top. Three Metal3 lanes (mux, vss, vdd) run between the core and that column, and three Metal4 wires cross the core to the lanes of the same nets on the left, the mux wire level with the core's inp and the vss and vdd wires 3 um inside the bottom and top edges. The core is drawn on Metal1 to Metal3 alone, so nothing of it meets Metal4. The macro measures 219.3 um by 240.5 um, with 4038 fF of extracted wiring (grovix16.area_um2 and grovix16.wiring_fF of the run at commit cbd24c7).

![grovix16](doc/grovix16_layout.png)

| cell | size | area | extracted wiring capacitance |
|---|---|---|---|
| grovix16 | 219.3 um by 240.5 um | 52753 um2 | 4038 fF |

Areas and capacitances of the tables are CELL.area_um2 and CELL.wiring_fF of the runs at commit cbd24c7; the redrawn trim added 6 fF to the core's wiring and kept every area. In the core the devices stand in rows with vertical fingers, the input quad is common-centroid in its own n-well, and the ports and every probed inner net are labelled on Metal2 in the top cell. The trim DAC fills space that was empty in the core, so the core kept its size. Its sinks are 0.5/16 um unit fingers standing upright, a column each, in two rows about one substrate tie. The lower row is the upper one turned by 180 degrees, with a dummy across from the least significant finger, so every bit, the unit diode and the replica's difference mirror are point-symmetric about the array's centre. The replica pair stands ABBA between dummies. Each row has one Metal2 track a net. layout_rules in signoff/grovix_core.toml measured 17.1 um as the largest distance from N+ to a substrate tie (LU.b, 20 um), at the far ends of the trim's 16 um fingers, and 0.06 um of margin beside a wide Metal2 line. The wide-line row (wide_line_space) also stands on the T switch and both macros, where the least margin is 0.02 um, on Metal1 between the pad PMOS's gate strap and its ring in every channel (bench/layout_rules.py on the GDS of commit 4034996). signoff's drc passed a space under M1.e at commit 4650cbb whose run a jog split into shorter edges, the step that a via's enclosure puts in a strap, so the bench measures each run over the whole length that the neighbour stays within the space. That stays open as a tool row in signoff/pending. In each protection the NMOS clamps stand in a ring of substrate ties and the PMOS clamp in an n-well ring of its own, so that injected carriers are collected before they reach the mux.

### Guards at the inputs

A pad driven 2.5 mA past a rail puts its protection node 0.70 V to 0.76 V below vss or 0.80 V to 0.96 V above vdd, which forward-biases every diffusion on that node and injects minority carriers. Two guards keep them from the selected channel:

- In grovix_prot the NMOS group (both clamps, the sense NMOS and the inverter NMOS) stands in a substrate-tie ring inside an n-well ring on vdd, both closed on four sides. The n-well collects the electrons that the NMOS drains inject with the node below vss, before they reach the N+ of the mirrored channel across the shared vss rail.
- In grovix_tgate the pad-side and mux-side halves share no diffusion. The pad-side NMOS stands alone at the left edge with a substrate-tie stripe between it and the mux-side NMOS, and the pad-side PMOS sits in an n-well of its own inside an n-tie ring, so that the holes it injects into its well with a above vdd never reach the mux-side PMOS. The middle node stays on the outer stripes of both switches, held at vss by the shunt while the channel is off.

bench/guards.py measures both on the GDS, as rows of the leaves' configurations: every N+ area of grovix_prot inside a closed n-well ring that holds a tie on vdd, and a tie crossed by every straight line from a diffusion on a to one on b in grovix_tgate (the closest pair is 3.28 um apart, against 1.96 um before). Substrate coupling is not simulated. The extraction is capacitance only and the simulator has no substrate, so the injection rows show the electrical path alone (below 1 uV), and the guards are judged by their geometry, not by a simulated current.

## Setting up

The benches need ngspice with OSDI, the IHP SG13G2 kit, OpenVAF (openvaf, which compiles the Verilog-A model) and Python 3 with NumPy, pytest and the klayout module. The datasheet plots also need matplotlib, which `make plots` installs into a venv of its own (build/plotenv):

```
export PDK_ROOT=/opt/pdk
python3 -m pip install numpy pytest klayout
```

The project also needs `signoff`, the sign-off command of this workplace, which comes installed with the machine. The last line of its run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`. That list holds one row of our own, lef-pin-kinds, whose reason starts with 'tool:'. signoff's lef check does not read a pin's DIRECTION or USE (a LEF with out as INPUT and vdd as SIGNAL passed it), so the rows lef_pin_kinds of signoff/grovix_macro.toml and signoff/grovix16.toml, read by bench/lef_pins.py, stand in for it.

## Running

| command | what it does |
|---|---|
| `make` | every bench at tt, then the results table (build/tt/spec/table.md) |
| `make corner BENCH=ota_ac CORNER=ss_cold` | one bench at one corner |
| `make schematic` | every bench at every corner with the schematic core in place of the drawn one |
| `make layout` | the GDS of every drawn cell and of both macros, and the macros' LEFs |
| `make test` | the CI check: the Python tests, then `signoff run` whole on the eight configurations side by side |
| `make crossings` | the shortest benches at the crossings, outside CI (doc/crossings.rst) |
| `make mismatch` | offset and saturation under 30 mismatch samples, outside CI (doc/crossings.rst) |
| `make listing` | every device's largest terminal voltages at ff_hot, injection points included, outside CI |
| `make notes` | the testbenches of the datasheet's notes, outside CI: overlap, undriven, injection with the kit's pad-ring diodes, no channel selected and ibias open |
| `make plots` | the runs behind the datasheet plots, then the plots in doc/ |

`make test` is the test command that `.ci/run` calls. It runs the Python tests, builds every GDS and both LEFs from their scripts, and then runs the eight configurations side by side, each with every core, so that the system shares the cores among their simulations. grovix16 runs at a lower priority (nice 10), because its scan starts sixteen simulations at once and the channel's configuration is the longest. Each configuration's output is printed whole when it ends. Their run folders go to a temporary folder outside the project, which the line `sign-off runs in` names, because a planted fault runs on a copy of the project with its build/ folder, and that copy must not meet a folder that another configuration is still writing.

`.ci/run` on a clean clone of commit cbd24c7, with an empty HOME and ../shared beside it, took 9 min 28 s on 8 cores (71 min of CPU time) and passed: the venv set up, the Python tests (344 cases, 13 s), every GDS and both LEFs built, the eight sign-off runs, each SIGNOFF PASS, and the eight planted faults. The rows of signoff/grovix.toml took 531 s and those of grovix16 534 s. On a clean clone of commit 5127144, before the trim's rows over mismatch samples, it took 7 min 49 s (58 min of CPU time), grovix16 ended last, its rows after 437 s, and the rows of signoff/grovix.toml took 425 s. On a clean clone of commit 4f82944, where grovix16 still ran at normal priority, it took 8 min 36 s (63 min of CPU time), and the rows of signoff/grovix.toml took 488 s, against 353 s in a run on a clean clone of commit b6c20d2, before grovix16. At commit a88d733, without grovix16, it took 7 min 1 s (53 min of CPU time). The bypass and trim benches and the falling step of the model bench took it from 3 min 21 s at commit 0a15732 (22 min of CPU time), and earlier clean-clone runs took 2 min 24 s at commit 02d1130 and 3 min 13 s at commit 59a9860. On a clean clone of commit da3d541 it failed, because the layout faults of two configurations built their GDS at once and the kit's PCell library deleted a temporary file under one of them (Design failures, section CI time). At commit 205a1d8 it took 25 min (136 min of CPU time). Three changes brought it down, each described in Design failures, section CI time:

- The whole-channel benches start their operating points from nodesets, in bench/start.inc, which bench/channel.inc includes, and with the same values in ota_ac. From a cold start the extracted channel took 180 to 2000 Newton iterations through gmin or source stepping at every corner. From the nodesets it takes 16 to 21, to the same solution. signoff renames the nets of a .nodeset line on the extracted macro as it renames probes: in the offset deck, v(xdut.xmux.xch1.shunt) became v(xdut.xmux_xch1_shunt), with the continuation lines joined.
- The transient benches let the solver choose its step under a cap of 2 ns (10 ns in the scan) in place of 0.5 ns and 1 ns. This moved the settling times by under 0.4 ns and the start-up times by under 2 ns.
- ota_ac, with about 22 000 equations, runs on ngspice's KLU solver.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a file: grovix_prot, grovix_tgate, grovix_mux8, grovix_bias, grovix_trim, grovix_ota, grovix_core, grovix_bypass, grovix, grovix_mux16 and grovix16 |
| bench/ | the ngspice decks, their shared fixtures grovix.inc (the macro with pads, load, supplies and trim code 0), channel.inc (the same with byp low), start.inc (where its operating point starts, with start_core.inc for the core) and select0.inc (channel 0 selected), grovix16's fixtures grovix16.inc, pads16.inc and start16.inc, the command benches sat, model, listing, sink_compare, scan16, the layout benches layout_rules and guards and the LEF pin check lef_pins, and bench/extra.toml for the runs outside CI |
| layout/ | one klayout.db script a drawn cell, one for the macro grovix and a short one for grovix16 that reuses it, their shared module, the LEF script and the script that renders a picture |
| model/ | the Verilog-A model of grovix_core; its fit is in bench/model.py and measure/model_fit.py |
| measure/ | Python measurement code: the deck runner of the command benches, raw file reader, settling time, saturation margin, loop gain, the model's fit and the GDS reader of the layout benches |
| tests/ | pytest cases, with inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the configurations, the copy of the locked limits and the open items |
| doc/ | the datasheet with its plots and the scripts that make them and its tables, the design review, the design failures, and the crossings and mismatch runs |

The drawn leaves (grovix_prot, grovix_tgate, grovix_bypass and grovix_core) and, in signoff/grovix.toml and signoff/grovix_macro.toml, the drawn macro grovix are listed in the configurations, and the decks include the levels above the leaves. signoff/grovix16.toml lists the drawn macro grovix16 alone.
