# ----------------------------------------------------------------------------
# Makefile.inc  Controller co-simulation library and tests
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sources and products
# ----------------------------------------------------------------------------
CONTROLLER_RTL     := rtl/controller.sv
CONTROLLER_WRAPPER := rtl/controller_cosim.sv
CONTROLLER_TB      := tests/controller/controller_tb.sv
CONTROLLER_BUILD   := build/controller
COSIM_DIR          := build/cosim
COSIM_LIB          := $(COSIM_DIR)/controller_cosim.so
COSIM_MODEL        := $(COSIM_DIR)/controller_cosim.mod
COSIM_SMOKE        := tests/cases/cosim_smoke.sp

.PHONY: cosim controller-test cosim-smoke

# ----------------------------------------------------------------------------
# Shared object for d_cosim
# ----------------------------------------------------------------------------
cosim: $(COSIM_LIB) $(COSIM_MODEL)

# vlnggen names its library after the first source ending in .v, so the
# wrapper is linked into the build folder under that name.
$(COSIM_LIB): $(CONTROLLER_WRAPPER) $(CONTROLLER_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(CONTROLLER_WRAPPER)) $(COSIM_DIR)/controller_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module controller_cosim -Wall \
	    controller_cosim.v $(abspath $(CONTROLLER_RTL)) > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# ngspice expands environment variables in .include paths but not in model
# strings, so decks include this line to reach the library from $ROOT.
$(COSIM_MODEL): $(COSIM_LIB)
	echo '.model controller_cosim d_cosim simulation="$(abspath $(COSIM_LIB))"' > $@

# ----------------------------------------------------------------------------
# Controller test
# ----------------------------------------------------------------------------
controller-test: $(CONTROLLER_RTL) $(CONTROLLER_TB)
	mkdir -p $(CONTROLLER_BUILD)
	iverilog -g2012 -Wall -o $(CONTROLLER_BUILD)/controller_tb.vvp \
	    -s controller_tb $(CONTROLLER_TB) $(CONTROLLER_RTL)
	vvp -n $(CONTROLLER_BUILD)/controller_tb.vvp | tee $(CONTROLLER_BUILD)/controller_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(CONTROLLER_BUILD)/controller_tb.log

# ----------------------------------------------------------------------------
# Co-simulation smoke run
# ----------------------------------------------------------------------------
cosim-smoke: $(COSIM_LIB) $(COSIM_MODEL)
	rm -rf $(COSIM_DIR)/smoke
	mkdir -p $(COSIM_DIR)/smoke
	cd $(COSIM_DIR)/smoke && ROOT=$(CURDIR) ngspice -b $(abspath $(COSIM_SMOKE)) \
	    > smoke.log 2>&1 || { cat smoke.log; exit 1; }
	grep -E '^(n|x|done) += ' $(COSIM_DIR)/smoke/smoke.log
	grep -Eq '^n += +1.000000e\+01$$' $(COSIM_DIR)/smoke/smoke.log
	grep -Eq '^x += +2.038000e\+04$$' $(COSIM_DIR)/smoke/smoke.log
