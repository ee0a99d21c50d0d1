FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = coqtile_logic
export DESIGN_NICKNAME = coqtile
export PLATFORM        = sky130hd

# every module file in rtl/ (or COQTILE_RTL_DIR), the package first; the cosim wrapper is the
# testbenches' own
COQTILE_RTL_DIR ?= $(PROJECT)/rtl
export VERILOG_FILES = $(COQTILE_RTL_DIR)/coqtile_pkg.sv \
  $(filter-out %/coqtile_pkg.sv %/coqtile_cosim.sv,$(sort $(wildcard $(COQTILE_RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE     = $(FLOW_DIR)/coqtile.sdc
export COQTILE_SDC  = $(FLOW_DIR)/coqtile.sdc

# without -noabc the adders become slow ripple chains
export SYNTH_ARGS = -noabc

# no full-adder extraction: it maps the late sum's carry-save rows and the prefix carry's first
# levels as short ripple chains of fa_1 cells, about 0.9 ns slower on the code path
export ADDER_MAP_FILE =

# the code path's modules kept as hierarchy, each as module:instance below the top; Yosys refuses
# a name it does not find, and a flattened filter loses about 6 ns on the code path
KEEP_MODULES = \
  filter_sum:u_filter.u_sum \
  prefix_add:u_filter.u_sum.u_add \
  prefix_add:u_filter.u_sum.u_base \
  tdc_decode:u_filter.u_dec
export SYNTH_KEEP_MODULES = $(foreach keep,$(KEEP_MODULES),$(word 1,$(subst :, ,$(keep)))$$$(DESIGN_NAME).$(word 2,$(subst :, ,$(keep))))

# slow and fast corners in every repair; the typical Liberty is read only for power
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 1
export POST_GLOBAL_PLACE_TCL  = $(FLOW_DIR)/ports.tcl

# ports: kit buf_1 at every input and output, as cells/logic_io.spice models them
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1

# repair after the tree in post_cts.tcl, with the SDC read again and clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1

# the detailed router stops after a fixed count of iterations, and what it leaves stands as
# route_violations. Antennas are repaired after global route and again after the detailed route,
# where each repair runs the router's pin access and iterations again (about 5 minutes at 8,000
# cells on two cores), so at most two repairs.
export DETAILED_ROUTE_END_ITERATION = 8
export SKIP_ANTENNA_REPAIR_POST_DRT = 0
export MAX_REPAIR_ANTENNAS_ITER_DRT = 2

export OR_SEED   = 42
export NUM_CORES ?= 2
export TMPDIR    = /tmp
