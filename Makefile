# ----------------------------------------------------------------------------
# Makefile  Build, test and sign-off of glow-zoom
# ----------------------------------------------------------------------------
SHELL  := /bin/bash
CONFIG := signoff/glow_zoom.toml
VENV   := build/venv
PYTHON := $(VENV)/bin/python

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test-python check signoff typical pending clean

all: cosim

include rtl/Makefile.inc

# ----------------------------------------------------------------------------
# Python for the measurement scripts
# ----------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $@

test-python: venv
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# One conversion at 27 C and 1.2 V; prints n, X, X_op, the current and the cost.
typical: all venv
	signoff sim $(CONFIG) conversion --corner tt --at temp=27 --at vdd=1.2

signoff: all venv build/gds/int1.gds
	signoff run $(CONFIG)

# Each block's shortest bench at the crossed corners, and the comparator and
# clock benches at the locked corners, outside CI. The second sweep runs even
# when the first misses a row, and the target fails if either does.
.PHONY: crossed
crossed:
	signoff sim crossed/crossed.toml ota1_ac ota2_ac ptat_loop ptat_startup \
	    comparator_decision clkgen_timing -j 2 --out build/crossed/crossings; \
	crossings=$$?; \
	signoff sim crossed/locked_corners.toml comparator_decision clkgen_timing \
	    -j 2 --out build/crossed/locked; \
	locked=$$?; \
	test $$crossings -eq 0 && test $$locked -eq 0

# A, B, c2 and the nominal alpha of the temperature equation, fitted to the
# model bench's nominal tt die. Rerun after any change to the front end or
# the comparator, and commit model/trim_constants.toml.
.PHONY: model-constants
model-constants: venv
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model/constants
	$(PYTHON) model/fit_trim.py build/model/constants/spec/model/tt model/trim_constants.toml \
	    "make model-constants"

# ----------------------------------------------------------------------------
# First integrator layout
# ----------------------------------------------------------------------------
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
INT1_GDS      := build/gds/int1.gds

.PHONY: layout layout-png layout-caps signoff-int1 layout-ties

layout: $(INT1_GDS)

# The kit's PCell library compiles itself on import; its caches go to build/.
$(INT1_GDS): layout/int1.py
	mkdir -p $(dir $@)
	PYTHONPYCACHEPREFIX=build/pycache $(LAYOUT_PYTHON) layout/int1.py $@

layout-png: $(INT1_GDS) layout/int1_png.py
	$(LAYOUT_PYTHON) layout/int1_png.py $(INT1_GDS) doc/int1_layout.png

# Per-unit and coupling capacitances of the sampling array, from Magic's
# extraction.
layout-caps: $(INT1_GDS)
	signoff extract signoff/int1.toml int1
	python3 layout/array_caps.py build/extracted/int1.spice

signoff-int1: $(INT1_GDS)
	signoff run signoff/int1.toml

# The kit's deck flags N+ active under the latch-up rule LU.b only where a
# whole shape lies farther than 20 um from a substrate tie, so the distance
# of every part is measured here.
layout-ties: $(INT1_GDS)
	$(LAYOUT_PYTHON) layout/tie_distance.py $(INT1_GDS) 20

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Everything CI runs, in order.
check: all venv test-python controller-test cosim-smoke signoff signoff-int1 layout-ties pending

clean:
	rm -rf build
