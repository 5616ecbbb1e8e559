# midlos build and test

VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: test pytest signoff whole tables plots latch-mismatch crossings gds layout-rules layout-png \
  datasheet-tables delay-sweep model-records seq-netlist seq-netlist-check

# Run the unit tests, then every sign-off configuration
test: pytest gds layout-rules signoff

pytest: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready gds seq-netlist
	signoff run signoff/midlos.toml
	python3 -m midlos.stats build/signoff/midlos/spec/values.csv
	@for config in $(filter-out signoff/midlos.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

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

# Run the whole-circuit bench at typical
whole: $(VENV)/ready gds seq-netlist
	signoff sim signoff/midlos.toml whole --corner tt

# Run each block's shortest bench and the whole bench at the crossings of the ranges, outside CI
CROSSINGS := ff_low_hot,ss_high_cold,tt_low_cold,tt_high_hot,ss_bcs_low_cold,ss_bcs_high_cold,ff_wcs_low_hot
CROSSING_BENCHES := string_dc tap_settle phase startup out_release offset whole
crossings: $(VENV)/ready gds seq-netlist
	signoff sim crossings/midlos_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $$(nproc) --out build/crossings
	cat build/crossings/spec/table.md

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
	python3 -m midlos.plots wake $(RUN)/spec/wake/ss_cold/wake_above_1.txt doc/wake.png

# Write the datasheet's rows table from the sign-off run
datasheet-tables: $(VENV)/ready
	python3 -m midlos.datasheet $(RUN) doc/rows.rst --run "$(RUN_NAME)"

# Sweep the delay bench over the input overdrive at three corners, outside CI
DELAY_SWEEP ?= build/delay_sweep
delay-sweep: $(VENV)/ready gds
	signoff sim signoff/midlos.toml delay --corner tt,ss_cold,ff_hot \
	  --at overdrive=1m,2m,5m,10m,20m,50m -j 2 --out $(DELAY_SWEEP)
	python3 -m midlos.plots delay $(DELAY_SWEEP) build/records/delay_overdrive.csv doc/delay_overdrive.png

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

# Write the synthesised sequencer as a standard-cell subcircuit, build/seq/midlos_seq.spice
seq-netlist: $(VENV)/ready
	python3 -m midlos.netlist build

# Run 1 us of that subcircuit in ngspice with test low, outside CI
seq-netlist-check: seq-netlist
	python3 -m midlos.netlist check

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@
