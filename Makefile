# kernelbridge build targets

NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts)
COSIM_DIR := build/cosim
SAR_RTL := rtl/sar_cal.sv rtl/sar_cosim.sv

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup demo test unit lint signoff cosim clean-cosim spreads yield flow plots datasheet

# Python packages that tools/measure.py, tools/plots.py and the tests import, then the SAR library
setup: cosim
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# calibration, then the 100 kHz tone, whole circuit at tt
demo: setup layout
	signoff sim signoff/kernelbridge.toml function --corner tt

test: setup layout unit lint signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the open items
signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "---- signoff/pending ----"
	@cat signoff/pending

cosim: $(COSIM_DIR)/sar_cosim.so $(COSIM_DIR)/param_sequence.so

# vlnggen picks up ./src/verilator_shim.cpp before its installed copy, so we build from a patched
# copy. The patch keeps the Verilator context alive after set-up (the stock shim frees it) and turns
# on random initial values (seed 1, or the deck's sim_args), so flops that miss reset show up.
# vlnggen names the library after the first .v argument, and with .sv sources it comes out as .so.
# $(1): top module, $(2): sources
define vlnggen_library
	rm -rf $(COSIM_DIR)/$(1)
	mkdir -p $(COSIM_DIR)/$(1)
	cp -r $(NGSPICE_SCRIPTS)/src $(COSIM_DIR)/$(1)/src
	sed -i \
	  -e 's/const std::unique_ptr<VerilatedContext> contextp{\(new VerilatedContext\)}/VerilatedContext *const contextp{\1}/' \
	  -e 's/new Vlng{contextp\.get()}/new Vlng{contextp}/' \
	  -e '/new VerilatedContext}/a\    contextp->randReset(2);\n    contextp->randSeed(1);\n    contextp->commandArgs(pinfo->sim_argc, const_cast<const char **>(pinfo->sim_argv));' \
	  $(COSIM_DIR)/$(1)/src/verilator_shim.cpp
	grep -q 'new Vlng{contextp}' $(COSIM_DIR)/$(1)/src/verilator_shim.cpp
	grep -q 'randReset(2)' $(COSIM_DIR)/$(1)/src/verilator_shim.cpp
	cd $(COSIM_DIR)/$(1) && ngspice -n vlnggen -- --x-initial unique --top-module $(1) \
	  $(addprefix $(CURDIR)/,$(2)) </dev/null
	mv "$$(find $(COSIM_DIR)/$(1) -maxdepth 1 -name '*.so' | head -n 1)" $@
endef

$(COSIM_DIR)/sar_cosim.so: $(SAR_RTL) Makefile
	$(call vlnggen_library,sar_cosim,$(SAR_RTL))

# the parameter decks' stand-in for the SAR
$(COSIM_DIR)/param_sequence.so: model/param_sequence.sv Makefile
	$(call vlnggen_library,param_sequence,model/param_sequence.sv)

# one whole sign-off run of the amplifier, made once for plots and datasheet (about 30 minutes)
SIGNOFF_RUN := build/signoff/kernelbridge/report.json

$(SIGNOFF_RUN):
	$(MAKE) setup layout
	signoff run signoff/kernelbridge.toml

# datasheet pictures in doc/plots from the sign-off run in build/signoff/kernelbridge
plots: $(SIGNOFF_RUN)
	$(PYTHON) tools/plots.py --yield

# the datasheet's results and yield tables from the same run
datasheet: $(SIGNOFF_RUN)
	$(PYTHON) tools/datasheet.py

# ddcc_in from the kit's generators, in Magic's batch mode (a few seconds)
.PHONY: layout
layout: build/layout/ddcc_in.gds

build/layout/ddcc_in.gds: layout/ddcc_in.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/ddcc_in.tcl </dev/null >magic.log 2>&1 || (tail -20 magic.log; exit 1)
	test -s $@

# the model's parameters over the schematic's mismatch samples, for make yield (about 15 minutes)
spreads: setup layout
	$(PYTHON) tools/spreads.py

# calibration yield of the real-number model over the mismatch spreads, one Icarus run a corner
SPREADS ?= model/spreads.csv
YIELD ?= model/yield.txt
SEEDS ?= 1000

yield: setup
	$(PYTHON) tools/yield.py --spreads $(SPREADS) --output $(YIELD) --seeds $(SEEDS)

# the SAR through the kit's ORFS flow to a routed block, timed at its slow and fast corners
flow:
	bash flow/run.sh

lint:
	verilator --lint-only -Wall --top-module sar_cosim $(SAR_RTL)
	verilator --lint-only -Wall --top-module param_sequence model/param_sequence.sv

clean-cosim:
	rm -rf $(COSIM_DIR)
