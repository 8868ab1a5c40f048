# ---------------------------------------------------------------------------
# Makefile   build, test and sign-off targets of picket-therm
# ---------------------------------------------------------------------------

PYTHON   ?= python3
NGSPICE  ?= ngspice
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl tables sizes test check convert crossings pulling clean

all: rtl

# ---------------------------------------------------------------------------
# Counter for co-simulation
# ---------------------------------------------------------------------------

rtl: build/rtl/picket_counter_w7.vvp

build/rtl/picket_counter_w7.vvp: rtl/picket_counter.sv tests/rtl/picket_counter_probe.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -P picket_counter_probe.WINDOW_LOG2=7 -P picket_counter_probe.SETTLE=16 -s picket_counter_probe -o $@ $^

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
# Tests and sign-off
# ---------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests

check: tables test gds
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

convert: rtl
	$(SIGNOFF) sim signoff/picket_therm.toml convert --corner tt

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
