# midlos build and test

VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: test pytest signoff whole tables plots latch-mismatch

# Run the unit tests, then every sign-off configuration
test: pytest signoff

pytest: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done
	python3 -m midlos.stats build/signoff/midlos/spec/values.csv

# Run the whole-circuit bench at typical
whole: $(VENV)/ready
	signoff sim signoff/midlos.toml whole --corner tt

# Rebuild the gm/ID, switch and delay tables
tables: $(VENV)/ready
	python3 -m midlos.gmid

# Draw the datasheet plots from the tables and the last sign-off run
plots: $(VENV)/ready
	python3 -m midlos.plots gmid doc/gmid.png

# Latch-alone mismatch through the storage capacitors, kept outside CI
latch-mismatch:
	mkdir -p build/latch_mismatch
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/latch_mismatch/
	cd build/latch_mismatch && PDK=ihp-sg13g2 ngspice -b ../../benches/latch_mismatch.sp | tee run.log

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@
