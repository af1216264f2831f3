# kaycapsigma build

CELLS := bias clockgen sampler1 integrator1 integrator2 comparator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kaycapsigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3

.PHONY: all setup netlist layout merged merge-check fullscale-p050 comparator-offset overload ota2-input picture plots run test check signoff switch-sweep bs-driver coupling crossings clean

all: netlist layout merged

# Install the tools that are missing, on a fresh machine too
setup:
	@bash scripts/setup.sh

netlist: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. Runs that start together need the
# undo buffer in memory, and xschem wants its own folder under HOME.
build/xschem/%.spice: xschem/%.sch | setup
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# Draw the first integrator with the kit's device generators. Magic writes the
# generated device cells beside the top cell, so it runs in the layout folder.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/integrator1.gds

layout: $(LAYOUT)

build/layout/integrator1.gds: layout/integrator1.tcl | setup
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integrator1.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Merge the extracted first integrator's parallel fingers into one instance
# each (one finger's size repeated by m) for the modulator's runs, which then
# take about three quarters of the time. The schematic's nf form was not used,
# because the kit scales each device's corner threshold shift by its w, which
# nf makes the total width. Magic's own extraction stays in the first
# integrator's configuration.
MERGED := build/merged/integrator1.spice

merged: $(MERGED)

$(MERGED): $(LAYOUT) build/xschem/integrator1.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/integrator1.toml integrator1
	python3 scripts/merge_fingers.py build/extracted/integrator1.spice $@

# Run the modulator for 40 cycles on Magic's extraction and on the merged
# netlist at each corner, and compare their bits and integrator outputs
merge-check: netlist layout
	signoff sim characterization/merge_check.toml merge_check --corner tt,ss_cold,ff_hot -j 3

# Run the modulator at +0.5 pF at the typical corner, with its swing and
# decision-overlap rows, outside CI
fullscale-p050: netlist layout merged
	signoff sim characterization/fullscale_p050.toml fullscale_p050 --corner tt

# Measure the comparator's offset over five mismatch samples at each corner,
# the datasheet's comparator offset
comparator-offset: netlist
	signoff sim characterization/comparator_offset.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 5 -j 4

# Press the sensor to +-0.6 and +-1 pF for 64 cycles and release it to
# +-0.25 pF, on the transistors at the typical corner and on the model at
# three corners, and print the recoveries side by side
OVERLOAD_RUNS := build/signoff/overload
overload: netlist layout merged
	signoff sim characterization/overload.toml overload --corner tt --at press=0.6p,-0.6p,1p,-1p -j 4 --out $(OVERLOAD_RUNS)/transistors
	signoff sim characterization/overload.toml overload_model --corner tt,ss_cold,ff_hot -j 3 --out $(OVERLOAD_RUNS)/model
	python3 scripts/overload_table.py $(OVERLOAD_RUNS)/transistors/spec $(OVERLOAD_RUNS)/model/spec

# Sweep the second OTA's input common mode at each corner
ota2-input: netlist
	signoff sim characterization/ota2_input.toml ota2_input --corner tt,ss_cold,ff_hot -j 3

# Render the layout picture of the datasheet
picture: doc/integrator1_layout.png

doc/integrator1_layout.png: $(LAYOUT) doc/render_layout.py
	$(PYTHON_EXE) doc/render_layout.py $< $@

# Plot the model's SNDR against input level and its spectrum at -6 dBFS, at
# both model corners, for the datasheet. Debian's matplotlib serves the
# system Python.
PLOT_PYTHON ?= /usr/bin/python3
MODEL_RUNS := build/signoff/kaycapsigma.sim.model/spec/model
plots: netlist layout merged
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || { echo "plots: installing python3-matplotlib"; \
	  $$([ "$$(id -u)" -eq 0 ] || echo sudo) apt-get install -y -qq python3-matplotlib; }
	signoff sim $(CONFIG) model --corner ss_cold,ff_hot -j 2
	$(PLOT_PYTHON) doc/plot_model.py --runs $(MODEL_RUNS)/ss_cold $(MODEL_RUNS)/ff_hot --labels ss_cold ff_hot \
	  --sweep doc/model_sndr.png --spectrum doc/model_spectrum.png

# Run the whole modulator at the typical corner
run: netlist layout merged
	signoff sim $(CONFIG) modulator --corner tt

# Run the measurement tests
test: setup
	python3 tests/run_tests.py
	python3 tests/test_model_measures.py
	python3 tests/test_model.py

# Build, test, and sign off every configuration
check: netlist layout merged test signoff

# Run the configurations side by side, the drawn block on one core and the
# whole modulator on every core, because the drawn block ends within minutes,
# and print each log whole once all have ended
signoff: netlist layout merged
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=$$([ $$name = kaycapsigma ] && echo $(JOBS) || echo 1); \
	  echo "== signoff run -j $$jobs $$config"; \
	  signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Sweep the switch on-resistance at slow-cold and at fast-hot 1.62 V
switch-sweep: netlist
	signoff sim $(CONFIG) switch_ron --corner ss_cold
	signoff sim $(CONFIG) switch_ron --corner ff_hot --at vdd=1.62

# Compare the bit-stream driver with and without junction areas
bs-driver:
	signoff sim characterization/crossings.toml bs_driver --corner tt,ss_cold,ff_hot -j 2

# Measure the first integrator's extracted DP to XP coupling and its parts
coupling: layout
	$(PYTHON_EXE) scripts/dp_xp_coupling.py --gds $(LAYOUT) --out build/coupling

# Run each block's shortest bench and the loop benches at the crossings of the
# specification's ranges, outside CI, and write doc/crossings.md from the run
CROSSING_CORNERS := ss_hot_low_vdd,ff_hot_low_vdd,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := modulator fullscale testmode powerup bias_startup clockgen comparator switch_ron ota1_dc ota1_loop ota2_loop
CROSSING_RUN := signoff sim characterization/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS)
crossings: netlist layout merged
	$(CROSSING_RUN) --out build/signoff/crossings > build/crossings.log 2>&1; echo $$? > build/crossings.status
	cat build/crossings.log
	python3 scripts/crossings_report.py --command "$(CROSSING_RUN)" --status $$(cat build/crossings.status) \
	  --out build/signoff/crossings --log build/crossings.log > build/crossings.md
	mv build/crossings.md doc/crossings.md
	@exit $$(cat build/crossings.status)

clean:
	rm -rf build
