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

signoff: all venv
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Everything CI runs, in order.
check: all venv test-python controller-test cosim-smoke signoff pending

clean:
	rm -rf build
