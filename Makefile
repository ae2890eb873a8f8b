# ==============================================================================
# Makefile  build, simulate and check quadosc
# ==============================================================================
CONFIG  := signoff/quadosc.toml
CORNER  ?= typ
VENV    := build/venv
SYSTEM_PYTHON ?= $(shell test -x /usr/bin/python3 && echo /usr/bin/python3 || echo python3)
PYTHON_EXE ?= /opt/eda/bin/python3

# signoff runs the osc post script as python3, so the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK  := ihp-sg13g2

.PHONY: all venv model sizing layout layout-png plots sweeps typ bench crossings pair_ac_guess flow check test signoff clean rules FORCE

all: venv rtl model sizing layout

include rtl/rtl.mk

# ---- Python environment ---------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ---- Verilog-A model ---------------------------------------------------------------
# The model bench compiles its own copy; this one serves the wake-up sweeps and the
# sequencer bench run by hand.
model: build/model/quadosc.osdi

build/model/quadosc.osdi: model/quadosc.va
	mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $< > $(@D)/openvaf.log 2>&1

# ---- gm/ID tables -------------------------------------------------------------
sizing: build/sizing/gmid_pmos_typ.csv

build/sizing/gmid_pmos_typ.csv: sizing/gmid.py | venv
	python3 sizing/gmid.py --out build/sizing

# ---- osc_core layout -------------------------------------------------------------
# The script takes under a second, so it always runs: a patched copy never meets a stale GDS.
layout: build/gds/osc_core.gds

build/gds/osc_core.gds: layout/osc_core.py FORCE
	$(PYTHON_EXE) layout/osc_core.py $@

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/osc_core.gds doc/osc_core_layout.png

# ---- datasheet plots from a sign-off run ----------------------------------------------
RUN ?= build/signoff/quadosc

plots: venv
	python3 doc/plots.py $(RUN) doc/plots

# ---- whole circuit at one corner ------------------------------------------------
# A bench that holds osc_core simulates its extracted layout, and the top level
# loads the sequencer's Icarus image.
typ: venv rtl layout
	signoff sim $(CONFIG) osc --corner typ

bench: venv rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- LU.b and wide-metal spacing of the drawn core ---------------------------------
rules: build/gds/osc_core.gds
	$(PYTHON_EXE) layout/rule_check.py build/gds/osc_core.gds osc_core

# ---- starting guess of the pair_ac bench, after a change to the core or its bias ----
pair_ac_guess: venv rtl layout
	python3 benches/pair_ac_guess.py

# ---- crossing corners and supply ramps, outside CI ---------------------------------
crossings: venv rtl layout
	python3 benches/crossings.py

# ---- wake-up sweeps on the model, outside CI ----------------------------------------
# The model bench runs at each corner and at typ with vdda at both ends; the model
# then wakes with the sequencer at every dvdd, bias scale and iref of the sweep.
# A row that the model bench misses at one of these points is recorded, not fatal.
SWEEPS := build/sweeps

sweeps: venv rtl model layout
	rm -rf $(SWEEPS)
	-signoff sim $(CONFIG) model --corner typ,slow,fast -j 3 --out $(SWEEPS)/corners
	-signoff sim $(CONFIG) model --corner typ --at vdd=1.08,1.32 -j 2 --out $(SWEEPS)/supply
	python3 benches/model_sweeps.py $(SWEEPS) doc/model_sweeps_table.rst \
	    --label "signoff sim of the model bench, commit $$(git rev-parse --short HEAD)"

# ---- stock OpenROAD flow of the sequencer ------------------------------------------
flow:
	python3 benches/sequencer_flow.py build/flow

# ---- tests and sign-off ------------------------------------------------------------
test: venv rtl
	python3 -m pytest -q tests

# Every configuration in signoff/ runs whole; the drawn core goes first, since the
# models configuration simulates its extraction.
SIGNOFF_CONFIGS := signoff/osc_core.toml $(CONFIG)

signoff: venv rtl layout
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check: all test rules signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
