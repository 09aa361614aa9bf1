PYTHON ?= python3
BUILD := build
LOGIC_SEED ?= 1
OUT ?= $(BUILD)/encoder_reset

.PHONY: all setup tables logic layout layout-png encoder-reset sim benchmark fullscale crossings comparator-spread test clean

all: tables logic layout

tables: $(BUILD)/tables/tables.md

$(BUILD)/tables/tables.md: weldsm/tables.py weldsm/kit.py signoff/weldsm.limits.toml
	$(PYTHON) -m weldsm.tables --out $(BUILD)/tables

# vlnggen names its library after the first .v source, and these are .sv, so it writes .so
logic: $(BUILD)/logic/weldsm_cosim.so

$(BUILD)/logic/weldsm_cosim.so: logic/weldsm_logic.sv logic/weldsm_cosim.sv
	rm -rf $(BUILD)/logic && mkdir -p $(BUILD)/logic
	cd $(BUILD)/logic && ngspice vlnggen -- -Wall -Wno-DECLFILENAME --top-module weldsm_cosim -GSEED=$(LOGIC_SEED) \
		$(CURDIR)/logic/weldsm_logic.sv $(CURDIR)/logic/weldsm_cosim.sv > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $(BUILD)/logic/.so || { tail -20 $(BUILD)/logic/vlnggen.log; exit 1; }
	mv $(BUILD)/logic/.so $@

# the first integrator, drawn from the kit's pcells, and its extraction with each transistor's fingers
# joined, which the whole-circuit benches simulate at the schematic's device count
layout: $(BUILD)/layout/integ1.gds $(BUILD)/layout/integ1.joined.spice

$(BUILD)/layout/integ1.joined.spice: $(BUILD)/layout/integ1.gds weldsm/extraction.py
	signoff extract signoff/integ1.toml integ1 > $(BUILD)/layout/extract.log 2>&1 || { cat $(BUILD)/layout/extract.log; exit 1; }
	$(PYTHON) -m weldsm.extraction $(BUILD)/extracted/integ1.spice $@

$(BUILD)/layout/integ1.gds: layout/integ1.py circuits/integ1.sp circuits/ota1.sp circuits/dac8.sp
	$(PYTHON) layout/integ1.py --out $@

layout-png: $(BUILD)/layout/integ1.gds
	$(PYTHON) layout/integ1.py --out $< --png doc/integ1_layout.png

encoder-reset:
	mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/encoder_reset.vvp benches/encoder_reset_tb.sv logic/weldsm_logic.sv
	vvp -n $(OUT)/encoder_reset.vvp

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# the typical transistor run of the whole modulator
sim: setup all
	signoff sim signoff/weldsm.toml modulator --corner tt

# cpu time, time points a clock and tracking error of the typical run. signoff sim exits non-zero while any row
# of the bench is unmet, pending ones included, so the run is taken as done when it printed the three figures
# and met its function row; which rows may stay unmet is signoff run's judgement, not this target's.
benchmark: setup all
	mkdir -p $(BUILD)
	signoff sim signoff/weldsm.toml modulator --corner tt -j 1 --out $(BUILD)/benchmark > $(BUILD)/benchmark.log 2>&1 || true
	grep -q '^row function, met ' $(BUILD)/benchmark.log || { cat $(BUILD)/benchmark.log; exit 1; }
	tr ',' '\n' < $(BUILD)/benchmark.log | grep -E '\b(cpu_s|points_per_clock|tracking_error_pct)=' > $(BUILD)/benchmark.txt \
		|| { cat $(BUILD)/benchmark.log; exit 1; }
	test $$(wc -l < $(BUILD)/benchmark.txt) -eq 3 || { cat $(BUILD)/benchmark.log; exit 1; }
	cat $(BUILD)/benchmark.txt

# the whole circuit holding dc inputs of +-0.9 and +-1.1 FS at slow and fast, outside CI for its run time
FULLSCALE_RUNS := $(foreach level,p09 n09 p11 n11,$(foreach corner,slow fast,modulator_dc_$(level):$(corner)))

fullscale: setup all
	rm -rf $(BUILD)/fullscale && mkdir -p $(BUILD)/fullscale
	for run in $(FULLSCALE_RUNS); do \
		bench=$${run%:*}; corner=$${run#*:}; \
		signoff sim signoff/fullscale/fullscale.toml $$bench --corner $$corner -j 1 --out $(BUILD)/fullscale/$$bench-$$corner \
			> $(BUILD)/fullscale/$$bench-$$corner.log 2>&1 & \
	done; wait
	grep -h "^row " $(BUILD)/fullscale/*.log | tee $(BUILD)/fullscale/rows.txt
	test $$(grep -c ", met " $(BUILD)/fullscale/rows.txt) -eq 16

# each comparator's own threshold spread over fixed-seed samples at every corner, outside CI for its run time.
# signoff sim exits non-zero while a row of the bench is unmet, so the spread script alone judges that every
# sample ran.
SPREAD_SAMPLES ?= 25
SPREAD_CORNERS := tt slow fast

comparator-spread: setup all
	rm -rf $(BUILD)/comparator_spread && mkdir -p $(BUILD)/comparator_spread
	for corner in $(SPREAD_CORNERS); do \
		signoff sim signoff/weldsm.toml quantizer_thresholds --samples $(SPREAD_SAMPLES) --corner $$corner -j 3 \
			--out $(BUILD)/comparator_spread/$$corner > $(BUILD)/comparator_spread/$$corner.log 2>&1 || true; \
	done
	$(PYTHON) -m weldsm.comparator_spread $(BUILD)/comparator_spread --samples $(SPREAD_SAMPLES) --corners $(SPREAD_CORNERS) \
		> $(BUILD)/comparator_spread/spread.txt
	cat $(BUILD)/comparator_spread/spread.txt

# each block's shortest bench at the crossings of the supply, temperature and process ranges
crossings: setup all
	$(PYTHON) -m weldsm.crossings

test: setup logic
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
