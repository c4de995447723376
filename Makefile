# ==============================================================================
# Makefile  build, benches and tests of the limiter
# ==============================================================================
CONFIG  ?= signoff/limiter.toml
CORNER  ?= tt
BENCH   ?= top
PYTHON  ?= python3

VVP     := build/limiter_cal.vvp
RTL     := rtl/limiter_cal.sv rtl/limiter_cal_cosim.sv

.PHONY: all build typical bench test signoff crossings clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
build: $(VVP)

$(VVP): $(RTL)
	mkdir -p build
	iverilog -g2012 -s limiter_cal_cosim -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
typical: build
	signoff sim $(CONFIG) top --corner tt --samples 0

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: build
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
