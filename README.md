# Grovix

Grovix is an eight-channel analog input multiplexer with a unity-gain buffer, placed in front of a microcontroller's on-chip ADC. It is built on IHP SG13G2 with the thick-oxide sg13_hv devices only, for VDD from 3.0 V to 3.6 V and -40 C to 85 C. Each pad passes a secondary protection stage, an 8:1 multiplexer of T switches picks one channel, and a PMOS-input folded-cascode OTA in unity feedback drives the 5 pF sampling capacitor of the ADC. The OTA and its bias generator form grovix_core, which is drawn with the kit's PCells and judged on its extracted netlist.

The OTA's NMOS sink is the point of the design. A classic cascode sink needs Vth plus two overdrives and drops into triode near the bottom of the range. We bias the NMOS cascodes from a long, narrow diode of about one fifth the W/L of the bottom devices at equal current density, so the sink needs two overdrives and a margin, and a saturation row holds that margin at every corner.

Each channel's T switch is two transmission gates in series whose middle node is shunted to vss while the channel is off. A pad driven past a rail then pushes its current into the shunt and not into the mux node, so the selected channel stays put. The select logic opens the shunt before either gate closes and closes it only after both have opened.

```
              1 kOhm                                 sel0..sel7
 source0 ──/\/\──┬── in0 ─[grovix_prot]─ p0 ──┐          │
                 = 1 pF                       ├─[grovix_mux8]── mux ──(+)
   ...                                        │   8 x grovix_tgate     [grovix_ota]── out ──┬── 5 pF
 source7 ──/\/\──┬── in7 ─[grovix_prot]─ p7 ──┘                    ┌─(-)               │
                 =                                                 └───────────────────┘
 ibias 10 uA ──[grovix_bias]── vbt vbp vcp vcn ──> grovix_ota          en ──> grovix_bias
               └──────────── grovix_core ─────────────┘
```

## Ports

| port | kind | function |
|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V, ground |
| in0 .. in7 | analog input | pads, usable range 0.5 V to VDD-1.4 V |
| sel0 .. sel7 | static logic input | one-hot channel select, high closes the channel |
| en | static logic input | high enables the bias and the OTA; low cuts every bias current from vdd and leaves out undriven |
| ibias | analog input | 10 uA reference current pushed into the pin |
| out | analog output | buffered channel, drives 5 pF |

With en low, the ibias current still flows, through a power-down switch to vss.

## Results

The extracted column comes from the run of `signoff run signoff/grovix.toml` in `make signoff` at commit 4734b70, in which grovix_core is its extracted layout (capacitance only) and the protection and mux are schematics. The schematic column comes from one earlier run of `make schematic` at commit 36ee83b on the same circuits and benches, which simulates them with the schematic core, except the model row, which comes from signoff/grovix_schematic.toml in the same `make signoff`. The runs cover the corners tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C), ss_hot (ss, 3.0 V, 85 C), ff_hot (ff, 3.6 V, 85 C) and the crossing fs_cold_3v0 (fs, 3.0 V, -40 C). All three configurations ended SIGNOFF PASS. Where gives the corner of the extracted worst case. doc/datasheet.rst has min, typical and max of every row, the plots and the application notes.

| figure | specification | worst, schematic core | worst, extracted core | where |
|---|---|---|---|---|
| open-loop gain, worst of inputs 0.5 V, 1.0 V, VDD-1.4 V | 62 dB or more | 67.7 dB | 67.7 dB | ss_hot, 0.5 V |
| unity-gain frequency into 5 pF | 8 MHz or more | 14.3 MHz | 14.3 MHz | ss_hot |
| phase margin | 60 deg or more | 64.7 deg | 64.1 deg | ss_cold |
| follower gain error, 100 mV windows | 0.2 % or less | 0.033 % | 0.033 % | ss_hot |
| offset, mean plus and minus 3 sigma, 30 samples | within 7 mV | -2.50 mV to 2.07 mV | -2.72 mV to 2.65 mV | tt |
| settling of a 1 V step to 1 mV | 400 ns or less (300 ns stretch) | 155 ns | 161 ns | ss_hot |
| supply current | 600 uA or less | 242 uA | 242 uA | tt |
| off-channel pad leakage at 85 C (stretch) | 100 pA or less | 33.5 pA | 33.5 pA | ff_hot |
| saturation margin of the OTA's signal path | 0 mV or more | 68.4 mV | 68.4 mV | fs_cold_3v0 |
| channels passed by the scan | 8 | 8 | 8 | every corner |
| Verilog-A model's 1 mV settling time against the transistors' | 15 % or less | 1.22 % | 1.14 % | ff_hot |
| start-up from en | 2000 ns or less | 347 ns | 329 ns | ff_hot |
| supply current with en low | 1 uA or less | 0.007 uA | 0.006 uA | ff_hot |
| output with en low | 50 mV or less | 0.41 mV | 0.14 mV | ff_hot |
| output after the wake step | 10 mV or less | 0.077 mV | 0.077 mV | ff_hot |
| shift of the selected output with an off pad overdriven | 0.4 mV or less | below 0.001 mV | below 0.001 mV | ff_hot |
| rising slew of the core, fitted for the model | 4 V/us or more | 9.51 V/us | 9.48 V/us | ss_hot |

The last five rows are the project's own. Three hold the wake bench to the disabled state, so a channel that ignores en, or never starts, can't pass the start-up row. The overdrive row drives off pad 1 through its 1 kOhm to -0.5 V and to VDD+0.5 V while channel 0 passes 1.0 V. The shift printed is 2.8e-5 mV at worst, below the simulator's default voltage tolerance of 1 uV, so the table gives it as a bound. The off current includes about 2 nA drawn by the 1 TOhm shunt that the wake bench needs to converge at -40 C (doc/failures.rst). The slew row holds the rising slew that the model bench fits. At 4 V/us a 1 V step has finished slewing after 250 ns, which leaves time for its overshoot to settle within the 300 ns stretch row. In the same extracted run the scan bench printed a dip of out at a channel change of 8.9 mV to 12.2 mV (ff_hot), which lasts about 1 ns and has no row.

The model, model/grovix_ota.va, is fitted at each corner by the model bench (bench/model.py) from runs of the core alone: gain, unity-gain frequency and phase margin from its loop gain, offset and output range from an open-loop sweep, and slew rates and overshoot from a step. It then runs the settle bench's stimulus on the channel with the transistors and with the model in place of grovix_core. The datasheet gives its equations and fitted parameters.

signoff/grovix_schematic.toml judges saturation, offset and the model on the schematic core at the four locked corners, with the three planted circuit faults. Its run gave a least saturation margin of 70.3 mV (tt), an offset of -2.50 mV to 2.07 mV and a model error of at most 1.22 %, and caught all three faults: saturation -694 mV at ss_hot with the vcn diode unscaled, off current 244 uA at ff_hot with en ignored, and a fitted slew of 1.68 V/us at ss_hot with the vbp diode drawn five times too wide. signoff/grovix_core.toml judges the drawn core alone. Its core_ac bench, the core fed through 1.5 kOhm into 5 pF with the loop cut at inn, gave a gain of 67.7 dB (ss_hot), and its layout fault (one half of the input quad drawn with its drains on the wrong side) was caught by lvs. The crossings and the mismatch runs outside CI are in doc/crossings.rst.

## Layout of grovix_core

![grovix_core](doc/grovix_core_layout.png)

layout/grovix_core.py draws grovix_core with the kit's PCells in klayout.db, and `make layout` writes build/gds/grovix_core.gds. The devices stand in rows with vertical fingers. Source and drain stripes rise to Metal2 tracks above each row and the gates drop to tracks below it, and one Metal3 trunk a net, left of the rows, joins the tracks. From the top, the rows are the tail and its diode with the power-down PMOS, the PMOS sources interdigitated with the vbp diode beside them, the PMOS cascodes with the vcp diode, the input quad in its own n-well on the tail node (ABBA over BAAB, with a dummy at each end of both rows), the NMOS cascodes with the vcn diode, the bottom NMOS pair interdigitated over two rows, and the NMOS bias mirror. Substrate ties stand between the devices of every NMOS row, and n-well ties in every PMOS row. The ports are labelled on Metal2 in the top cell, and so are the folding nodes that ota_ac probes (xota_foldl, xota_foldr).

The picture is rendered from the GDS by layout/plot.py. The figures come from the run of `signoff run signoff/grovix_core.toml`, which passed drc, lvs and extraction with SIGNOFF PASS.

| figure | value | source |
|---|---|---|
| size | 91.8 um by 238.6 um | build/gds/grovix_core.gds |
| area | 21909 um2 | grovix_core.area_um2 |
| extracted wiring capacitance | 1083 fF | grovix_core.wiring_fF |
| largest distance from N+ to a substrate tie (LU.b, 20 um) | 17.0 um | layout_rules.lu_b_um |
| least space beside a wide line, less its rule | 0.06 um (Metal2) | layout_rules.wide_space_margin_um |

## Setting up

The benches need ngspice with OSDI, the IHP SG13G2 kit, OpenVAF (openvaf, which compiles the Verilog-A model) and Python 3 with NumPy, pytest and the klayout module. The datasheet plots also need matplotlib, which `make plots` installs into a venv of its own (build/plotenv):

```
export PDK_ROOT=/opt/pdk
python3 -m pip install numpy pytest klayout
```

The project also needs `signoff`, the sign-off command of this workplace, which comes installed with the machine. The last line of its run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

## Running

| command | what it does |
|---|---|
| `make` | every bench at tt, then the results table (build/tt/spec/table.md) |
| `make corner BENCH=ota_ac CORNER=ss_cold` | one bench at one corner |
| `make schematic` | every bench at every corner with the schematic core in place of the drawn one |
| `make layout` | the GDS of grovix_core |
| `make test` | the CI check: the Python tests, then `signoff run` whole on the three configurations |
| `make crossings` | the shortest benches at the crossings, outside CI (doc/crossings.rst) |
| `make mismatch` | offset and saturation under 30 mismatch samples, outside CI (doc/crossings.rst) |
| `make listing` | every device's largest terminal voltages at ff_hot, outside CI |
| `make notes` | the overlap and undriven testbenches of the datasheet's notes, outside CI |
| `make plots` | the runs behind the datasheet plots, then the plots in doc/ |

The three configurations are signoff/grovix_core.toml (the drawn core alone: drc, lvs, extraction, its gain row and the two layout rules measured by our own script), signoff/grovix_schematic.toml (saturation, offset and the model on the schematic core, with the circuit faults) and signoff/grovix.toml (every row of the channel, with the extracted core). `make test` is the test command that `.ci/run` calls. On 8 cores, `.ci/run` on a clean clone of commit a872a49 with an empty HOME and ../shared beside it took 407 s, with the venv set up, the Python tests (252 cases, 10 s), the GDS built from its script, the three sign-off runs (each SIGNOFF PASS, with the same figures as the runs of `make signoff` at commit 4734b70 that the datasheet quotes) and the four planted faults.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a file: grovix_prot, grovix_tgate, grovix_mux8, grovix_bias, grovix_ota, grovix_core, grovix |
| bench/ | the ngspice decks, their shared fixtures channel.inc (the channel with pads, load and supplies) and select0.inc (channel 0 selected), the command benches sat, model, listing, layout_rules and sink_compare, and bench/extra.toml for the runs outside CI |
| layout/ | the layout script of grovix_core and the script that renders its picture |
| model/ | the Verilog-A model of grovix_core; its fit is in bench/model.py and measure/model_fit.py |
| measure/ | Python measurement code: raw file reader, settling time, saturation margin, loop gain and the model's fit |
| tests/ | pytest cases, with inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the configurations, the copy of the locked limits and the open items |
| doc/ | the datasheet with its plots and the scripts that make them and its tables, the design review, the design failures, and the crossings and mismatch runs |

The leaf blocks (grovix_prot, grovix_tgate and the drawn grovix_core) are listed in the configurations, and the decks include the levels above them.
