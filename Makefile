# ==============================================================================
# Makefile               lugtank-pll benches, tests and sign-off
# ==============================================================================

CORNER  ?= typ
BENCH   ?= osc
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
RUNPATH := PATH=$(abspath $(VENV))/bin:$$PATH PDK=ihp-sg13g2
KIT     := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: setup test loop corners sim logic bench signoff results plots clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

# signoff sim exits non-zero while a row is missed, so the loop targets judge
# the run by the bench's own closing lines (benches/loop_summary.py).
loop: setup
	-$(RUNPATH) signoff sim signoff/lugtank.toml loop --corner $(CORNER) -j 2 --out build/loop/$(CORNER)
	$(PYTHON) benches/loop_summary.py build/loop/$(CORNER) $(CORNER)

corners: setup
	-$(RUNPATH) signoff sim signoff/lugtank.toml loop -j 6 --out build/loop/corners
	for corner in typ slow fast; do \
	    $(PYTHON) benches/loop_summary.py build/loop/corners $$corner || exit 1; done

# One sign-off bench at one corner, e.g. make sim BENCH=osc CORNER=slow
sim: setup
	$(RUNPATH) signoff sim signoff/lugtank.toml $(BENCH) --corner $(CORNER) -j 1 --out build/sim/$(BENCH)-$(CORNER)

logic: setup
	$(RUNPATH) python3 tb/run_logic.py

# Block bench at one corner, e.g. make bench BENCH=pump CORNER=slow
bench: setup
	mkdir -p build/bench/$(BENCH)-$(CORNER)
	cp $(KIT) build/bench/$(BENCH)-$(CORNER)/.spiceinit
	$(PYTHON) benches/corner_header.py $(CORNER) > build/bench/$(BENCH)-$(CORNER)/header.spice
	cd build/bench/$(BENCH)-$(CORNER) && PDK=ihp-sg13g2 ngspice -b header.spice \
	    $(abspath benches/blocks/$(BENCH).sp) | tee run.log

signoff: setup
	$(RUNPATH) signoff run signoff/lugtank.toml

# README results table from a sign-off run, e.g. RUN="CI run of 1a2b3c4"
results: setup
	$(RUNPATH) $(PYTHON) doc/results.py build/signoff/lugtank "$(RUN)"

# Tuning curve and lock transient from a loop run, e.g. RUN=build/signoff/lugtank/spec/loop/typ
plots: setup
	$(RUNPATH) $(PYTHON) doc/plots.py $(RUN)

clean:
	rm -rf build
