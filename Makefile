# ---------------------------------------------------------------------------
# Makefile   build, test and sign-off targets of picket-therm
# ---------------------------------------------------------------------------

PYTHON   ?= python3
NGSPICE  ?= ngspice
IVERILOG ?= iverilog
SIGNOFF  ?= signoff

.PHONY: all rtl tables sizes test check convert convert-transistors model-parameters \
        model-sweep trim-search flow noise crossings pulling clean

# Not TEMP: make exports the variables set on its command line, and Icarus
# reads TEMP from the environment as its temporary folder.
TEMPERATURE ?= 27
CORNER      ?= tt
PACKAGES    := build/requirements.stamp

all: rtl

# ---------------------------------------------------------------------------
# Counter for co-simulation
# ---------------------------------------------------------------------------

rtl: build/rtl/picket_counter_w7.vvp

build/rtl/picket_counter_w7.vvp: rtl/picket_counter.sv tests/rtl/picket_counter_probe.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -P picket_counter_probe.WINDOW_LOG2=7 -P picket_counter_probe.SETTLE_QUICK=16 -s picket_counter_probe -o $@ $^

# ---------------------------------------------------------------------------
# Sizing tables
# ---------------------------------------------------------------------------

tables:
	mkdir -p build/tables
	$(NGSPICE) -b sizing/gmid.sp > build/tables/gmid.log
	$(NGSPICE) -b sizing/stage_delay.sp > build/tables/stage_delay.log

sizes: tables
	$(PYTHON) sizing/frontend.py
	$(PYTHON) sizing/ring.py

# ---------------------------------------------------------------------------
# Python packages
# ---------------------------------------------------------------------------

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: rtl $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# The tests and the two sign-off runs go side by side, each with its share of
# the cores, and each log is printed when its job ends.
check: tables rtl gds $(PACKAGES)
	$(PYTHON) scripts/check.py

# ---------------------------------------------------------------------------
# Conversions
# ---------------------------------------------------------------------------

convert: $(PACKAGES)
	$(PYTHON) -m picket.model convert --temp $(TEMPERATURE) --corner $(CORNER)

convert-transistors: rtl gds
	$(PYTHON) scripts/convert_transistors.py

# ---------------------------------------------------------------------------
# VCO model
# ---------------------------------------------------------------------------

model-parameters: gds
	$(SIGNOFF) sim signoff/picket_therm.toml model --corner tt,ss_cold,ff_hot --out build/model
	for corner in tt ss_cold ff_hot; do \
	  cp build/model/spec/model/$$corner/parameters.txt model/parameters/$$corner.txt; \
	done

model-sweep:
	$(PYTHON) -m picket.model sweep --output doc/model_sweep.csv --written-by "make model-sweep"

trim-search:
	$(PYTHON) -m picket.model trim-search --output doc/model_trim_search.csv --written-by "make trim-search"

# ---------------------------------------------------------------------------
# Counter through the stock OpenROAD flow, and the noise estimate
# ---------------------------------------------------------------------------

flow:
	bash flow/run.sh
	$(PYTHON) -m picket.flow

noise:
	$(PYTHON) scripts/noise_estimate.py

# ---------------------------------------------------------------------------
# Runs too long for CI, recorded in the datasheet
# ---------------------------------------------------------------------------

crossings: gds
	$(PYTHON) scripts/crossings.py

pulling: gds
	$(SIGNOFF) sim signoff/picket_therm.toml pulling --corner tt --at temp=25.7 --out build/pulling

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

.PHONY: gds

gds: build/gds/picket_core.gds

build/gds/picket_core.gds: $(wildcard layout/*.py) $(wildcard cells/*.sp)
	$(PYTHON) layout/core.py $@
