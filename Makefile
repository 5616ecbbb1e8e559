# midlos build and test

VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: test pytest signoff whole tables plots latch-mismatch crossings crossings-ready gds layout-rules layout-png \
  datasheet-tables delay-sweep hysteresis-ramp model-records model-parameters offset-200 seq-netlist seq-netlist-check \
  step-record clock-record seq-cosim

# Run the unit tests, then every sign-off configuration
test: pytest gds layout-rules signoff

pytest: $(VENV)/ready
	python3 -m pytest -q tests

# The drawn blocks' configurations run beside the models configuration, each with its
# output in build/signoff/NAME.log, which is printed once it ends.
SIDE_CONFIGS := $(filter-out signoff/midlos.toml,$(CONFIGS))

signoff: $(VENV)/ready gds seq-netlist seq-cosim
	@mkdir -p build/signoff
	@pids=""; for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config (beside the models run, log in build/signoff/$$name.log)"; \
	  signoff run $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	signoff run signoff/midlos.toml; status=$$?; \
	if [ $$status -eq 0 ]; then python3 -m midlos.stats build/signoff/midlos/spec/values.csv || status=$$?; fi; \
	python3 -m midlos.model_sigmas build/signoff/midlos/spec/values.csv || status=$$?; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  wait $$pid; side=$$?; \
	  echo "signoff run signoff/$$name.toml"; cat build/signoff/$$name.log; \
	  [ $$side -eq 0 ] || status=$$side; \
	done; \
	exit $$status

# Draw the core's layout
gds: $(VENV)/ready
	python3 layout/midlos_core.py

# Check the core's substrate tie distance and wide-metal spacing
layout-rules: gds
	python3 -m midlos.layout_rules build/gds/midlos_core.gds

# Draw the picture of the core's layout
layout-png: gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/midlos_core.gds \
	  -rd png=doc/layout.png -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/picture.py

# Run the whole-circuit benches at typical, the 12 counted decisions and the staircase
whole: $(VENV)/ready gds seq-netlist
	@echo "running benches whole and staircase at tt, about 10 minutes on two cores"
	signoff sim signoff/midlos.toml whole staircase --corner tt -j 2

# Run each block's shortest bench and the whole bench at the crossings of the ranges, outside CI
CROSSINGS := ff_low_hot,ss_high_cold,tt_low_cold,tt_high_hot,ss_bcs_low_cold,ss_bcs_high_cold,ff_wcs_low_hot
CROSSING_BENCHES := string_dc tap_settle phase startup out_release offset whole staircase
crossings: $(VENV)/ready gds seq-netlist
	signoff sim crossings/midlos_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $$(nproc) --out build/crossings
	cat build/crossings/spec/table.md

# Run the ready bench with 40 mismatch samples at each crossing of the ranges, outside CI
crossings-ready: $(VENV)/ready gds
	signoff sim crossings/midlos_crossings.toml ready_mismatch --corner $(CROSSINGS) \
	  --samples 40 -j $$(nproc) --out build/crossings-ready
	cat build/crossings-ready/spec/table.md

# Rebuild the gm/ID, switch and delay tables
tables: $(VENV)/ready
	python3 -m midlos.gmid

# Sign-off run of the midlos configuration that the datasheet is drawn from
RUN ?= build/signoff/midlos
RUN_NAME ?= last sign-off run in $(RUN)

# Draw the datasheet plots from the tables and the sign-off run
plots: $(VENV)/ready
	python3 -m midlos.plots gmid doc/gmid.png
	python3 -m midlos.plots offset $(RUN) doc/offset.png
	python3 -m midlos.plots wake $(RUN)/spec/wake/ss_cold/wake_above_p48.txt doc/wake.png

# Write the datasheet's rows table from the sign-off run
datasheet-tables: $(VENV)/ready
	python3 -m midlos.datasheet $(RUN) doc/rows.rst --run "$(RUN_NAME)"

# Sweep the delay bench over the input overdrive at three corners, outside CI
DELAY_SWEEP ?= build/delay_sweep
delay-sweep: $(VENV)/ready gds
	signoff sim signoff/midlos.toml delay --corner tt,ss_cold,ff_hot \
	  --at overdrive=1m,2m,5m,10m,20m,50m -j 2 --out $(DELAY_SWEEP)
	python3 -m midlos.plots delay $(DELAY_SWEEP) build/records/delay_overdrive.csv doc/delay_overdrive.png

# Ramp the input up and down across code 15 with hyst 10 at tt and draw sd against it, outside CI
HYST_RAMP ?= build/hyst_ramp
hysteresis-ramp: $(VENV)/ready gds seq-netlist
	signoff sim plots/midlos_plots.toml hyst_ramp --corner tt --samples 0 --out $(HYST_RAMP)
	python3 -m midlos.plots hysteresis $(HYST_RAMP)/spec/hyst_ramp/tt/hyst_ramp.txt doc/hysteresis.png \
	  --start-ns 360 --assert-code 15 --deassert-code 13

# Run each timing bench at its step and at half of it, and the whole bench with a 40/60 and
# 60/40 clock and with 2 ns edges, at tt, ss_cold and ff_hot, outside CI.
# STEP_BASE names a sign-off run whose figures stand for the runs at the step and with the
# benches' own clock. STEP_REUSE=1 keeps the step record's runs that already hold their figures.
STEP_BASE ?=
RECORD_WORKERS ?= 2
step-record: $(VENV)/ready gds seq-netlist seq-cosim
	python3 -m midlos.records step --out build/records/step --workers $(RECORD_WORKERS) \
	  $(if $(STEP_BASE),--base $(STEP_BASE)) $(if $(STEP_REUSE),--reuse)

clock-record: $(VENV)/ready gds seq-netlist seq-cosim
	python3 -m midlos.records clock --out build/records/clock --workers $(RECORD_WORKERS) \
	  $(if $(STEP_BASE),--base $(STEP_BASE))

# Latch-alone mismatch through the storage capacitors, kept outside CI
latch-mismatch:
	mkdir -p build/latch_mismatch
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/latch_mismatch/
	cd build/latch_mismatch && PDK=ihp-sg13g2 ngspice -b ../../benches/latch_mismatch.sp | tee run.log

# Record the model's thresholds over all codes and its noise curve, outside CI
# The parameters come from the typical model run under MODEL_RUN, the noise from the noise row.
MODEL_RUN ?= build/signoff/midlos
NOISE_VALUES ?= build/signoff/midlos/spec/values.csv
model-records: $(VENV)/ready
	python3 -m midlos.model_records --run $(MODEL_RUN) --values $(NOISE_VALUES) \
	  --out build/records --doc doc

# Write the model's parameter file of each corner under model/parameters from the sign-off run RUN,
# named in their first lines by RUN_NAME where it is given
# The parameters come from its model bench at each corner, the two sigmas from its offset rows.
model-parameters: $(VENV)/ready
	python3 -m midlos.model_parameters --run $(RUN) --out model/parameters \
	  $(if $(RUN_NAME),--name "$(RUN_NAME)")

# Run the offset bench with 200 samples at tt on the extracted core, outside CI
OFFSET_200 ?= build/offset_200
OFFSET_JOBS ?= $(shell nproc)
offset-200: $(VENV)/ready gds
	signoff sim signoff/midlos.toml offset --corner tt --samples 200 -j $(OFFSET_JOBS) --out $(OFFSET_200)
	python3 -m midlos.stats $(OFFSET_200)/spec/values.csv --interval
	python3 -m midlos.stats $(OFFSET_200)/spec/values.csv --row raw_offset_sigma --interval

# Write the synthesised sequencer as a standard-cell subcircuit, build/seq/midlos_seq.spice
seq-netlist: $(VENV)/ready
	python3 -m midlos.netlist build

# Run 1 us of that subcircuit in ngspice with test low, outside CI
seq-netlist-check: seq-netlist
	python3 -m midlos.netlist check

# Build the sequencer's Icarus images for the co-simulated wake benches, one sequencer for
# rewake_above and five for wake
# The wrapper goes first, so that its timescale also covers midlos_seq.
seq-cosim:
	mkdir -p build/seq
	iverilog -g2012 -s midlos_seq_cosim -o build/seq/midlos_seq_cosim.vvp rtl/midlos_seq_cosim.sv rtl/midlos_seq.sv

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@
