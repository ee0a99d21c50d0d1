# The logic's own tests, run from any folder (Icarus and Verilator from PATH):
#   make -f tests/logic/logic.mk LOGIC_BUILD=DIR reset-test    prints unknown_outputs = N
#   make -f tests/logic/logic.mk LOGIC_BUILD=DIR unit-tests    directed testbenches, failures = N each
# The start-up and run benches simulate milliseconds of reference cycles: Verilator (--timing)
# runs them in seconds where Icarus takes over ten minutes.
LOGIC_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LOGIC_BUILD ?= $(LOGIC_ROOT)/build/logic
IVERILOG    ?= iverilog
VVP         ?= vvp
VERILATOR   ?= verilator
RTL_PKG     := $(LOGIC_ROOT)/rtl/coqtile_pkg.sv
RTL_LOGIC   := $(RTL_PKG) $(filter-out $(RTL_PKG) %/coqtile_cosim.sv,$(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv)))
RTL_ALL     := $(RTL_PKG) $(filter-out $(RTL_PKG),$(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv)))
T           := $(LOGIC_ROOT)/tests/logic
UNITS       := cosim count trim xfer startup run

.PHONY: reset-test unit-tests $(addprefix unit-,$(UNITS))

# compile messages go to a log: Icarus reports its partial always_* sensitivity as "sorry"
define compile
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -o $(LOGIC_BUILD)/$(1).vvp $(2) > $(LOGIC_BUILD)/$(1).log 2>&1 \
	  || { cat $(LOGIC_BUILD)/$(1).log; exit 1; }
endef

reset-test:
	$(call compile,reset,$(RTL_LOGIC) $(T)/tb_reset.sv)
	@$(VVP) -n $(LOGIC_BUILD)/reset.vvp | grep -v '^\$$finish\|finish called'

unit-tests: $(addprefix unit-,$(UNITS))

unit-cosim:
	$(call compile,cosim,$(RTL_ALL) $(T)/plant.sv $(T)/tb_cosim.sv)
	@$(VVP) -n $(LOGIC_BUILD)/cosim.vvp | grep -v 'finish called'

define verilate
	@mkdir -p $(LOGIC_BUILD)/$(1)
	@$(VERILATOR) --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module tb_$(1) \
	  -Mdir $(LOGIC_BUILD)/$(1) -o tb $(RTL_LOGIC) $(T)/plant.sv $(T)/tb_$(1).sv \
	  > $(LOGIC_BUILD)/$(1).log 2>&1 || { tail -30 $(LOGIC_BUILD)/$(1).log; exit 1; }
	@$(LOGIC_BUILD)/$(1)/tb | grep -v '^- \|Verilog \$$finish'
endef

unit-startup:
	$(call verilate,startup)

unit-run:
	$(call verilate,run)

unit-count:
	$(call compile,count,$(RTL_LOGIC) $(T)/tb_count.sv)
	@$(VVP) -n $(LOGIC_BUILD)/count.vvp | grep -v 'finish called'

unit-trim:
	$(call compile,trim,$(RTL_LOGIC) $(T)/tb_trim.sv)
	@$(VVP) -n $(LOGIC_BUILD)/trim.vvp | grep -v 'finish called'

unit-xfer:
	$(call compile,xfer,$(RTL_LOGIC) $(T)/tb_xfer.sv)
	@$(VVP) -n $(LOGIC_BUILD)/xfer.vvp | grep -v 'finish called'
