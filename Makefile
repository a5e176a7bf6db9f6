# ==============================================================================
# Makefile               lugtank-pll benches, tests and sign-off
# ==============================================================================

CORNER  ?= typ
BENCH   ?= osc
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
RUNPATH := PATH=$(abspath $(VENV))/bin:$$PATH PDK=ihp-sg13g2
KIT     := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: setup test loop corners bench signoff plots clean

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

loop: setup
	$(RUNPATH) signoff sim signoff/lugtank.toml loop --corner $(CORNER)

corners: setup
	$(RUNPATH) signoff sim signoff/lugtank.toml loop

# Block bench at one corner, e.g. make bench BENCH=pump CORNER=slow
bench: setup
	mkdir -p build/bench/$(BENCH)-$(CORNER)
	cp $(KIT) build/bench/$(BENCH)-$(CORNER)/.spiceinit
	$(PYTHON) benches/corner_header.py $(CORNER) > build/bench/$(BENCH)-$(CORNER)/header.spice
	cd build/bench/$(BENCH)-$(CORNER) && PDK=ihp-sg13g2 ngspice -b header.spice \
	    $(abspath benches/blocks/$(BENCH).sp) | tee run.log

signoff: setup
	$(RUNPATH) signoff run signoff/lugtank.toml

# Tuning curve and lock transient from a loop run, e.g. RUN=build/signoff/lugtank/spec/loop/typ
plots: setup
	$(RUNPATH) $(PYTHON) doc/plots.py $(RUN)

clean:
	rm -rf build
