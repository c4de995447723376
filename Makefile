# ==============================================================================
# Makefile  build, benches and tests of the limiter
# ==============================================================================
CONFIG  ?= signoff/limiter.toml
CORNER  ?= tt
BENCH   ?= top
PARAMS  ?=
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
PYTHON_EXE ?= python3

VVP     := build/limiter_cal.vvp
GDS     := build/layout/chain.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RTL     := rtl/limiter_cal.sv rtl/limiter_cal_cosim.sv
VENV    := build/venv
RUN     := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
PLOTS   := build/plots

.PHONY: all build venv layout layout-png flow typical bench test signoff crossings budget yield plots plots-only calibration-sweep model-corners clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
build: $(VVP) $(GDS)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

$(VVP): $(RTL)
	mkdir -p build
	iverilog -g2012 -s limiter_cal_cosim -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic stays at its prompt after a script error, so it reads /dev/null and the
# GDS is checked for afterwards. The script prints the chain's bounding box.
layout: $(GDS)

$(GDS): layout/chain.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/chain.tcl \
		< /dev/null > magic.log 2>&1
	test -s $@
	@grep '^chain area:' build/layout/magic.log

layout-png: doc/chain_layout.png

doc/chain_layout.png: $(GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(GDS) $@

# ------------------------------------------------------------------------------
# Calibration logic through OpenROAD
# ------------------------------------------------------------------------------
flow:
	$(PYTHON) -B -m measure.flow build/flow

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
typical: build venv
	$(RUN) signoff sim $(CONFIG) top --corner tt --samples 0

bench: build venv
	$(RUN) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: build venv
	$(RUN) signoff run signoff/chain.toml -j $(JOBS)
	$(RUN) signoff run signoff/limiter.toml -j $(JOBS)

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

# ------------------------------------------------------------------------------
# Mismatch budgets of the chain gain and input offset, outside CI
# ------------------------------------------------------------------------------
# Scratch copies of the blocks carry a series gate source on each device group,
# and the bench prints the nulled gain's slope against each, and the input
# null's slope against one side of each pair (schematic).
BUDGET_CORNERS := tt ss_cold ff_hot

budget: build venv
	$(RUN) $(PYTHON) -m measure.budget scratch build/budget
	for corner in $(BUDGET_CORNERS); do \
		$(RUN) signoff sim sweeps/budget.toml budget --corner $$corner --samples 0 -j 1 \
			--out build/budget_$$corner > build/budget_$$corner.log 2>&1 & \
	done; wait
	$(RUN) $(PYTHON) -m measure.budget table $(foreach corner,$(BUDGET_CORNERS),build/budget_$(corner)/spec/budget/$(corner)/run.log) \
		> build/budget.txt
	cat build/budget.txt

# ------------------------------------------------------------------------------
# Yield over longer mismatch sets, outside CI
# ------------------------------------------------------------------------------
# Each run keeps its log, and a run that fails is recorded as such. The table
# for the datasheet, doc/yield_table.rst, is written from the runs and names
# the commit (and says so when the tree had uncommitted changes).
YIELD := ac:ss_cold:100 ac:ff_hot:100 range:ss_cold:100 range:ff_hot:100 top:ss_cold:30
COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no),$(comma) with uncommitted changes)
comma := ,

yield: build venv
	rm -rf build/yield
	mkdir -p build/yield
	for item in $(YIELD); do \
		bench=$${item%%:*}; rest=$${item#*:}; corner=$${rest%%:*}; samples=$${rest#*:}; \
		$(RUN) signoff sim $(CONFIG) $$bench --corner $$corner --samples $$samples -j $(JOBS) \
			--out build/yield/$${bench}_$$corner > build/yield/$${bench}_$$corner.log 2>&1; \
		echo "$$bench $$corner $$samples samples: exit $$?" >> build/yield/results.txt; \
		grep "^$$bench $$corner mismatch:" build/yield/$${bench}_$$corner.log >> build/yield/results.txt || \
			echo "$$bench $$corner: no figures" >> build/yield/results.txt; \
	done
	cat build/yield/results.txt
	$(VENV)/bin/python -m measure.yield_table build/yield \
		"Rows over the mismatch sets of make yield on $(COMMIT), extracted chain" doc/yield_table.rst

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
PLOT_FLAGS := --samples 0 -j 1

# signoff sim exits non-zero when a row is missed, as the open rows at
# ss_cold are, so its status is ignored here. The old runs are removed first,
# so a run that did not finish leaves no data, and doc.plots fails on any file
# that is missing.
plots: build venv doc/chain_layout.png
	rm -rf $(PLOTS)
	-$(RUN) signoff sim $(CONFIG) top   --corner tt      $(PLOT_FLAGS) --out $(PLOTS)/top
	-$(RUN) signoff sim $(CONFIG) ac    --corner tt      $(PLOT_FLAGS) --out $(PLOTS)/ac_tt
	-$(RUN) signoff sim $(CONFIG) ac    --corner ss_cold $(PLOT_FLAGS) --out $(PLOTS)/ac_ss_cold
	-$(RUN) signoff sim $(CONFIG) ac    --corner ff_hot  $(PLOT_FLAGS) --out $(PLOTS)/ac_ff_hot
	-$(RUN) signoff sim $(CONFIG) model --corner tt      $(PLOT_FLAGS) --out $(PLOTS)/model
	$(MAKE) plots-only

plots-only: venv
	$(VENV)/bin/python -m doc.plots --out doc \
		--top   $(PLOTS)/top/spec/top/tt \
		--ac    $(PLOTS)/ac_tt/spec/ac/tt $(PLOTS)/ac_ss_cold/spec/ac/ss_cold $(PLOTS)/ac_ff_hot/spec/ac/ff_hot \
		--model $(PLOTS)/model/spec/model/tt

# ------------------------------------------------------------------------------
# Offset sweep of the calibration logic, outside CI
# ------------------------------------------------------------------------------
# PARAMS names a model parameter file, for a sweep around fitted values.
calibration-sweep:
	mkdir -p build
	$(PYTHON) -m measure.fsm --sweep 5000 --draws 4 --draw-offsets 1000 --seed 20261 \
		$(if $(PARAMS),--params $(PARAMS)) --out build/fsm_sweep --results build/calibration_sweep.txt

# ------------------------------------------------------------------------------
# Model RSSI at every corner, outside CI
# ------------------------------------------------------------------------------
MODEL_CORNERS := tt ss_cold ff_hot

model-corners: build venv
	mkdir -p build/model_corners
	rm -f build/model_corners/results.txt
	for corner in $(MODEL_CORNERS); do \
		$(RUN) signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 \
			--out build/model_corners/$$corner > build/model_corners/$$corner.log 2>&1; \
		echo "$$corner: exit $$?" >> build/model_corners/results.txt; \
		grep "^model $$corner:" build/model_corners/$$corner.log >> build/model_corners/results.txt || \
			echo "$$corner: no figures" >> build/model_corners/results.txt; \
	done
	cat build/model_corners/results.txt
