# ==============================================================================
# Makefile               lugtank-pll benches, tests and sign-off
# ==============================================================================

CORNER  ?= typ
BENCH   ?= osc
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
RUNPATH := PATH=$(abspath $(VENV))/bin:$$PATH PDK=ihp-sg13g2
# signoff sim prints only its verdict, so each bench's progress lines are shown as they come
SIM      = $(RUNPATH) $(PYTHON) benches/progress.py
KIT     := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
KLAYOUT := KLAYOUT_PATH=$(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup test layout gds bank layout-plot flow postdiv-bench budget startup frac fracdiv frac-logic phase-noise-plot crossings datasheet loop corners sim logic bench signoff results plots compare clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Bank layout
# ------------------------------------------------------------------------------
layout: build/bank/bank.gds build/bank/bank_merged.spice

gds: build/bank/bank.gds

build/bank/bank.gds: layout/bank.py circuits/bank.sp
	mkdir -p build/bank
	$(KLAYOUT) -r layout/bank.py -rd out=$@

# Magic's flat netlist, then with the switch fingers merged for the benches
build/bank/bank.spice: build/bank/bank.gds
	signoff extract signoff/bank.toml bank --to build/bank

build/bank/bank_merged.spice: build/bank/bank.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@

# The bank's own sign-off, then the oscillator and loop on the extracted bank
bank: setup layout
	$(RUNPATH) signoff run signoff/bank.toml
	-$(SIM) build/bank/osc-typ -- signoff sim signoff/lugtank.toml osc --corner typ -j 1 --out build/bank/osc-typ
	-$(SIM) build/bank/loop-typ -- signoff sim signoff/lugtank.toml loop --corner typ -j 2 --out build/bank/loop-typ
	$(PYTHON) benches/loop_summary.py build/bank/loop-typ typ

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

# signoff sim exits non-zero while a row is missed, so the loop targets judge
# the run by the bench's own closing lines (benches/loop_summary.py).
loop: setup layout
	-$(SIM) build/loop/$(CORNER) -- signoff sim signoff/lugtank.toml loop --corner $(CORNER) -j 2 --out build/loop/$(CORNER)
	$(PYTHON) benches/loop_summary.py build/loop/$(CORNER) $(CORNER)

corners: setup layout
	-$(SIM) build/loop/corners -- signoff sim signoff/lugtank.toml loop -j 6 --out build/loop/corners
	for corner in typ slow fast; do \
	    $(PYTHON) benches/loop_summary.py build/loop/corners $$corner || exit 1; done

# One sign-off bench at one corner, e.g. make sim BENCH=osc CORNER=slow
sim: setup layout
	$(SIM) build/sim/$(BENCH)-$(CORNER) -- signoff sim signoff/lugtank.toml $(BENCH) --corner $(CORNER) -j 1 --out build/sim/$(BENCH)-$(CORNER)

logic: setup
	$(RUNPATH) python3 tb/run_logic.py

# The fractional mode's cases and the modulator's own cases
frac-logic: setup
	$(RUNPATH) python3 tb/run_logic.py --frac

# The fractional bench at one corner, e.g. make frac CORNER=slow
frac: setup layout
	-$(SIM) build/frac/$(CORNER) -- signoff sim signoff/frac.toml frac --corner $(CORNER) -j 1 --out build/frac/$(CORNER)

# The fractional divider's bench at one corner, e.g. make fracdiv CORNER=slow
fracdiv: setup layout
	-$(SIM) build/fracdiv/$(CORNER) -- signoff sim signoff/frac.toml fracdiv --corner $(CORNER) -j 2 --out build/fracdiv/$(CORNER)

# Block bench at one corner, e.g. make bench BENCH=pump CORNER=slow
bench: setup layout
	mkdir -p build/bench/$(BENCH)-$(CORNER)
	cp $(KIT) build/bench/$(BENCH)-$(CORNER)/.spiceinit
	$(PYTHON) benches/corner_header.py $(CORNER) > build/bench/$(BENCH)-$(CORNER)/header.spice
	cd build/bench/$(BENCH)-$(CORNER) && PDK=ihp-sg13g2 ngspice -b header.spice \
	    $(abspath benches/blocks/$(BENCH).sp) | tee run.log

# Post-divider block bench at one corner with every segment judged, e.g. make postdiv-bench CORNER=slow
postdiv-bench:
	$(MAKE) bench BENCH=postdiv CORNER=$(CORNER)
	$(PYTHON) benches/postdiv.py --block build/bench/postdiv-$(CORNER)

# pll_ctrl through the stock OpenROAD flow, slack at slow and fast
flow:
	python3 flow/run.py

# Jitter budget at one corner, e.g. make budget CORNER=slow
budget: setup layout
	-LUGTANK_TRAP_BENEFIT=1 $(SIM) build/budget/$(CORNER) -- signoff sim signoff/lugtank.toml budget --corner $(CORNER) -j 1 --out build/budget/$(CORNER)

# Start-up from enable with amp_fast at one corner, e.g. make startup CORNER=slow
startup: setup layout
	$(SIM) build/startup/$(CORNER) -- signoff sim signoff/lugtank.toml startup --corner $(CORNER) -j 1 --out build/startup/$(CORNER)

# Phase noise by source from a budget run, e.g. RUN_DIR=build/budget/slow RUN="CI run of 1a2b3c4"
RUN_DIR ?= build/signoff/lugtank/spec/budget/slow
phase-noise-plot: setup
	$(PYTHON) doc/phase_noise.py $(RUN_DIR) "$(RUN)"

# Block benches at the crossings of the ranges, outside CI
crossings: setup layout
	$(RUNPATH) $(PYTHON) benches/crossings.py
	$(RUNPATH) $(PYTHON) benches/startup_crossings.py

# Datasheet from the last sign-off run, e.g. make datasheet RUN="CI run of 1a2b3c4"
datasheet: setup
	$(RUNPATH) $(PYTHON) doc/datasheet.py build/signoff $(if $(RUN),"$(RUN)")

signoff: setup layout
	$(RUNPATH) signoff run signoff/bank.toml
	$(RUNPATH) signoff run signoff/lugtank.toml
	$(RUNPATH) signoff run signoff/frac.toml

# README results table from a sign-off run, e.g. RUN="CI run of 1a2b3c4"
results: setup
	$(RUNPATH) $(PYTHON) doc/results.py build/signoff "$(RUN)"

# Tuning curve and lock transient from a loop run, e.g. RUN=build/signoff/lugtank/spec/loop/typ
plots: setup
	$(RUNPATH) $(PYTHON) doc/plots.py $(RUN)

# Figures of the osc and model benches in two runs side by side, each run given as a
# bench log with {bench} and {corner}, e.g. BEFORE=old/spec/{bench}/{corner}/command.log
compare:
	python3 doc/compare_runs.py "$(BEFORE)" "$(AFTER)" $(OUT) osc model $(if $(NOTE),--note "$(NOTE)")

# Layout picture from a built GDS, e.g. GDS=build/bank/bank.gds RUN="CI run of 1a2b3c4"
GDS ?= build/bank/bank.gds
layout-plot:
	$(KLAYOUT) -r doc/layout_plot.py -rd gds=$(GDS) -rd png=doc/bank_layout.png -rd run="$(RUN)"

clean:
	rm -rf build
