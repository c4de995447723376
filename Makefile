# ==============================================================================
# Makefile  build, benches and tests of the limiter
# ==============================================================================
CONFIG  ?= signoff/limiter.toml
CORNER  ?= tt
BENCH   ?= top
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

VVP     := build/limiter_cal.vvp
RTL     := rtl/limiter_cal.sv rtl/limiter_cal_cosim.sv
VENV    := build/venv
RUN     := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: all build venv typical bench test signoff crossings clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
build: $(VVP)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

$(VVP): $(RTL)
	mkdir -p build
	iverilog -g2012 -s limiter_cal_cosim -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
typical: build venv
	$(RUN) signoff sim $(CONFIG) top --corner tt --samples 0

bench: build venv
	$(RUN) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: build venv
	$(RUN) signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: build venv
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
crossings: build venv
	mkdir -p build
	$(RUN) signoff run sweeps/crossings.toml -j $(JOBS) | tee build/crossings.log
