# The loop logic Verilated for ngspice's d_cosim.
#   make -f benches/cosim.mk [BUILD=build/cosim]   ->  $(BUILD)/coqtile_cosim.so
# Run from the project root. `ngspice vlnggen` runs Verilator and g++ (-fpic, no -march=native)
# and names its output after a *.v argument; the sources are *.sv, so its name for the .so
# (".so" with ngspice 45) is replaced here by coqtile_cosim.so. The package comes first
# (Verilator and Icarus need it defined before use). About 12 s.
BUILD    ?= build/cosim
NGSPICE  ?= ngspice
RTL_PKG  := rtl/coqtile_pkg.sv
RTL_SRC  := $(RTL_PKG) $(filter-out $(RTL_PKG),$(sort $(wildcard rtl/*.sv)))
RTL_ABS  := $(abspath $(RTL_SRC))
SO       := $(BUILD)/coqtile_cosim.so

.PHONY: cosim
cosim: $(SO)

$(SO): $(RTL_SRC) benches/cosim.mk
	@mkdir -p $(BUILD)
	cd $(BUILD) && rm -rf ./*_obj_dir ./.*_obj_dir ./*.so ./.so
	cd $(BUILD) && $(NGSPICE) vlnggen -- --top-module coqtile_cosim --x-initial-edge $(RTL_ABS) \
	  > vlnggen.log 2>&1 || (tail -30 vlnggen.log; exit 1)
	cd $(BUILD) && so=$$(ls -A | grep '\.so$$' | head -n 1) && test -n "$$so" \
	  || { tail -30 vlnggen.log; exit 1; }; mv "$$so" coqtile_cosim.so
