CONFIG := signoff/grovix.toml
CONFIGS := signoff/grovix_core.toml signoff/grovix_prot.toml signoff/grovix_tgate.toml signoff/grovix_bypass.toml \
	signoff/grovix_macro.toml signoff/grovix16.toml signoff/grovix_schematic.toml signoff/grovix.toml
BENCHES := ota_ac follower offset settle idd leak scan wake en_edge sat small_step overdrive inject tgate_hold model \
	bypass_static bypass_settle bypass_mode trim_step trim_search
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORE_GDS := build/gds/grovix_core.gds
LEAF_GDS := $(CORE_GDS) build/gds/grovix_prot.gds build/gds/grovix_tgate.gds build/gds/grovix_bypass.gds
MACRO_GDS := build/gds/grovix.gds
MACRO_LEF := build/lef/grovix.lef
MACRO_PORTS := in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en byp \
	trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias out vdd vss
MACRO_KINDS := --inputs "in* sel* en byp trim* ibias" --outputs out --analog "in* ibias out" --power vdd --ground vss
MACRO16_GDS := build/gds/grovix16.gds
MACRO16_LEF := build/lef/grovix16.lef
MACRO16_PORTS := in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 \
	sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 en byp \
	trim0 trim1 trim2 trim3 trim4 trim5 trim6 ibias out vdd vss

.PHONY: tt corner schematic layout pytest signoff test clean

# every bench at the typical corner, then the results table
tt: layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/tt
	@cat build/tt/spec/table.md

# every bench at every corner of its row, with the schematic core in place of the drawn one
schematic: layout
	signoff sim $(CONFIG) $(BENCHES) --schematic -j $(JOBS) --out build/schematic
	@cat build/schematic/spec/table.md

# one bench at one corner: make corner BENCH=ota_ac CORNER=ss_cold
corner: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout: $(LEAF_GDS) $(MACRO_GDS) $(MACRO_LEF) $(MACRO16_GDS) $(MACRO16_LEF)

$(CORE_GDS): layout/grovix_core.py
	$(PYTHON) layout/grovix_core.py $@

build/gds/grovix_prot.gds: layout/grovix_prot.py layout/common.py
	$(PYTHON) layout/grovix_prot.py $@

build/gds/grovix_tgate.gds: layout/grovix_tgate.py layout/common.py
	$(PYTHON) layout/grovix_tgate.py $@

build/gds/grovix_bypass.gds: layout/grovix_bypass.py layout/common.py
	$(PYTHON) layout/grovix_bypass.py $@

$(MACRO_GDS): layout/grovix.py $(LEAF_GDS)
	$(PYTHON) layout/grovix.py $@

$(MACRO_LEF): layout/lef.py $(MACRO_GDS)
	@mkdir -p $(@D)
	$(PYTHON) layout/lef.py $(MACRO_GDS) $@ --ports "$(MACRO_PORTS)" $(MACRO_KINDS)

$(MACRO16_GDS): layout/grovix16.py layout/grovix.py $(LEAF_GDS)
	$(PYTHON) layout/grovix16.py $@

$(MACRO16_LEF): layout/lef.py $(MACRO16_GDS)
	@mkdir -p $(@D)
	$(PYTHON) layout/lef.py $(MACRO16_GDS) $@ --ports "$(MACRO16_PORTS)" $(MACRO_KINDS)

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each with every core, and the system shares
# the cores among their simulations. Each one runs to its end even after another
# fails, so one CI run shows them all, and its output is printed whole once it ends.
# A planted fault runs on a copy of the project, build/ included, so the runs write
# their folders outside it, where no copy meets a folder that another run is writing.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
SIGNOFF_OUT ?= build/signoff
.PHONY: $(SIGNOFF_RUNS)

signoff: layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@out=$$(mktemp -d "$${TMPDIR:-/tmp}/grovix-signoff.XXXXXX") && echo "sign-off runs in $$out" && \
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target SIGNOFF_OUT=$$out $(SIGNOFF_RUNS)

# grovix16's scan starts sixteen simulations at once. It runs at a lower priority, so
# that the channel's configuration, the longest, keeps the cores it needs and grovix16
# takes the ones left idle.
PRIORITY_grovix16 := nice -n 10

$(SIGNOFF_RUNS): signoff-%:
	$(PRIORITY_$*) signoff run signoff/$*.toml -j $(JOBS) --out $(SIGNOFF_OUT)/$*

# the CI check
test: pytest signoff

clean:
	rm -rf build

# Runs outside CI, on their own configuration. Each keeps EXTRA_JOBS simulations at a
# time and renders its doc tables even when a row is missed, then exits with
# the status of the simulations.
EXTRA := bench/extra.toml
EXTRA_JOBS ?= 2
CROSSINGS := ff_cold_3v6,ff_hot_3v0,sf_cold_3v0,sf_hot_3v0,fs_cold_3v0,fs_hot_3v0,ss_hot_3v6,tt_wcs,tt_bcs
CROSSING_BENCHES := ota_ac sat follower settle leak overdrive inject tgate_hold scan wake trim_step bypass_settle

.PHONY: crossings mismatch listing plots notes

crossings: layout
	signoff sim $(EXTRA) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(EXTRA_JOBS) --out build/crossings; \
	status=$$?; $(PYTHON) doc/crossings_tables.py crossings build/crossings && exit $$status

mismatch:
	signoff sim $(EXTRA) offset --corner ss_cold,ff_hot --samples 30 --schematic -j $(EXTRA_JOBS) --out build/mismatch/offset; \
	first=$$?; \
	signoff sim $(EXTRA) sat --corner ss_hot --samples 30 --schematic -j $(EXTRA_JOBS) --out build/mismatch/sat; \
	second=$$?; $(PYTHON) doc/crossings_tables.py mismatch build/mismatch && exit $$(( first | second ))

listing:
	signoff sim $(EXTRA) listing --corner ff_hot --schematic --out build/listing
	@cat build/listing/spec/listing/ff_hot/listing.md

# the datasheet's notes: overlapping selects, the output with en low, injection
# with the pad ring's diodes, no channel selected and an open ibias
NOTES := overlap undriven inject_ring no_select ibias_open

notes: layout
	signoff sim $(EXTRA) $(NOTES) --corner tt,ss_cold,ss_hot,ff_hot,fs_cold_3v0 -j $(EXTRA_JOBS) --out build/notes

# Datasheet plots, each from its own run. The corners are those of the worst
# figures in the last sign-off run: phase margin at ss_cold, the model's
# settling error at ff_hot, and the bottom of the input range at ss_hot. The trim
# search runs on the extracted macro at tt, as in the sign-off run.
PLOT_PYTHON ?= build/plotenv/bin/python
LOOP_CORNER ?= ss_cold
STEP_CORNER ?= ff_hot

$(PLOT_PYTHON):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install --quiet --disable-pip-version-check numpy matplotlib klayout

plots: layout $(PLOT_PYTHON)
	signoff sim $(CONFIG) ota_ac --corner $(LOOP_CORNER) --out build/plots/loop
	signoff sim $(CONFIG) model --corner $(STEP_CORNER) --out build/plots/step
	signoff sim signoff/grovix_schematic.toml offset --corner tt --samples 30 -j $(EXTRA_JOBS) --out build/plots/offset
	signoff sim $(EXTRA) sink_compare --corner ss_hot --schematic --out build/plots/sink
	signoff sim $(CONFIG) trim_search --corner tt --samples 30 -j $(EXTRA_JOBS) --out build/plots/trim
	$(PLOT_PYTHON) doc/plot_loop.py build/plots/loop --corner $(LOOP_CORNER)
	$(PLOT_PYTHON) doc/plot_step.py build/plots/step --corner $(STEP_CORNER)
	$(PLOT_PYTHON) doc/plot_offset.py build/plots/offset
	$(PLOT_PYTHON) doc/plot_trim.py build/plots/trim
	$(PLOT_PYTHON) doc/plot_sink.py build/plots/sink/spec/sink_compare/ss_hot/sink_gain.csv doc/sink_gain.png
	$(PLOT_PYTHON) layout/plot.py $(CORE_GDS) doc/grovix_core_layout.png
	$(PLOT_PYTHON) layout/plot.py $(MACRO_GDS) doc/grovix_layout.png
	$(PLOT_PYTHON) layout/plot.py $(MACRO16_GDS) doc/grovix16_layout.png
