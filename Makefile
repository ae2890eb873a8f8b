# ==============================================================================
# Makefile  build, simulate and check quadosc
# ==============================================================================
CONFIG  := signoff/quadosc.toml
CORNER  ?= typ
VENV    := build/venv
SYSTEM_PYTHON ?= $(shell test -x /usr/bin/python3 && echo /usr/bin/python3 || echo python3)

# signoff runs the osc post script as python3, so the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK  := ihp-sg13g2

.PHONY: all venv sizing typ bench check test signoff clean

all: venv rtl sizing

include rtl/rtl.mk

# ---- Python environment ---------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ---- gm/ID tables -------------------------------------------------------------
sizing: build/sizing/gmid_pmos_typ.csv

build/sizing/gmid_pmos_typ.csv: sizing/gmid.py | venv
	python3 sizing/gmid.py --out build/sizing

# ---- whole circuit at one corner ------------------------------------------------
typ: venv rtl
	signoff sim $(CONFIG) osc --corner typ

bench: venv rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- tests and sign-off ------------------------------------------------------------
test: venv rtl
	python3 -m pytest -q tests

signoff: venv rtl
	signoff run $(CONFIG)

check: all test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
