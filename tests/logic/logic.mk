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
UNITS       := cosim count trim xfer startup run filter_sum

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

unit-filter_sum:
	$(call compile,filter_sum,$(RTL_LOGIC) $(T)/tb_filter_sum.sv)
	@$(VVP) -n $(LOGIC_BUILD)/filter_sum.vvp | grep -v 'finish called'

unit-xfer:
	$(call compile,xfer,$(RTL_LOGIC) $(T)/tb_xfer.sv)
	@$(VVP) -n $(LOGIC_BUILD)/xfer.vvp | grep -v 'finish called'

# activity for the flow's power report: make -f tests/logic/logic.mk power-vcd POWER_DIR=DIR
# [NETLIST=gates.v] [POWER_PARTS=lock] writes DIR/lock.vcd and DIR/change.vcd from tb_power, on the
# RTL or on a gate netlist with the kit's models. Their flops switch 100 ps after the clock and
# every other cell at once, so a clock tree of any depth reaches its flops before their data moves.
KIT_VERILOG   ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
POWER_PARTS   ?= lock change
POWER_SOURCES  = $(if $(NETLIST),-DFUNCTIONAL -DUNIT_DELAY=\#0.1 $(KIT_VERILOG)/primitives.v \
                   $(KIT_VERILOG)/sky130_fd_sc_hd.v $(NETLIST),$(RTL_LOGIC))

.PHONY: power-vcd
power-vcd:
	@test -n "$(POWER_DIR)" || { echo "power-vcd: give POWER_DIR=folder"; exit 1; }
	@mkdir -p $(POWER_DIR)
	@$(IVERILOG) -g2012 -o $(POWER_DIR)/power.vvp $(POWER_SOURCES) $(T)/plant.sv $(T)/tb_power.sv \
	  > $(POWER_DIR)/compile.log 2>&1 || { tail -30 $(POWER_DIR)/compile.log; exit 1; }
	@for part in $(POWER_PARTS); do \
	  $(VVP) -n $(POWER_DIR)/power.vvp +part=$$part +vcd=$(POWER_DIR)/$$part.vcd > $(POWER_DIR)/$$part.log 2>&1 \
	    && grep -q "^power_window_end = $$part" $(POWER_DIR)/$$part.log \
	    || { cat $(POWER_DIR)/$$part.log; echo "power-vcd: no $$part window"; exit 1; }; \
	  grep '^# \|^power_window' $(POWER_DIR)/$$part.log; \
	done
