# make -s -f model/model.mk MODEL_BUILD=DIR model-bin | logic-bench-model | model-test | kit-lib | kit-example
# Run from the project root. Everything is built inside MODEL_BUILD.
MODEL_BUILD ?= build/model
RTL_DIR     ?= rtl
VERILATOR   ?= verilator
CXX         ?= g++
CXXFLAGS    := -std=c++17 -O2 -Wall
PYTHON      ?= python3

RTL_PKG  := $(wildcard $(RTL_DIR)/*_pkg.sv)
RTL_SRC  := $(RTL_PKG) $(filter-out $(RTL_PKG) $(RTL_DIR)/coqtile_cosim.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
VROOT    := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
OBJ      := $(MODEL_BUILD)/obj
VLIB     := $(OBJ)/Vcoqtile_logic__ALL.a
VINC     := -I$(OBJ) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
SCAN_OBJ := $(MODEL_BUILD)/scan-obj
SCAN_LIB := $(SCAN_OBJ)/Vladder_scan__ALL.a

LOOP_SRC := model/dco.cpp model/loop.cpp model/rows.cpp model/runs.cpp model/tables.cpp model/measure.cpp model/noise.cpp
HEADERS  := $(wildcard model/*.hpp) $(wildcard kit/include/coqtile/*.hpp)
KIT_INC  := -Ikit/include -Imodel
KIT_SRC  := model/pll_model.cpp
KIT_LIB  := $(MODEL_BUILD)/libcoqtile_model.a
KIT_OBJ  := $(MODEL_BUILD)/kit-obj

.PHONY: model-bin logic-bench-model model-test kit-lib kit-example
model-bin: $(MODEL_BUILD)/coqtile_model
kit-lib: $(KIT_LIB)
kit-example: $(MODEL_BUILD)/level_change

$(VLIB): $(RTL_SRC) model/model.mk
	@mkdir -p $(MODEL_BUILD)
	@rm -rf $(OBJ)
	@$(VERILATOR) --cc -Wno-fatal --x-initial unique --top-module coqtile_logic -Mdir $(OBJ) \
	  $(RTL_SRC) > $(MODEL_BUILD)/verilator.log 2>&1 || { tail -30 $(MODEL_BUILD)/verilator.log; exit 1; }
	@$(MAKE) -s -C $(OBJ) -f Vcoqtile_logic.mk OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 \
	  Vcoqtile_logic__ALL.a libverilated.a >> $(MODEL_BUILD)/verilator.log 2>&1 \
	  || { tail -30 $(MODEL_BUILD)/verilator.log; exit 1; }

$(MODEL_BUILD)/coqtile_model: $(VLIB) model/main.cpp $(LOOP_SRC) $(KIT_SRC) $(HEADERS)
	@$(CXX) $(CXXFLAGS) $(VINC) $(KIT_INC) -o $@ model/main.cpp $(LOOP_SRC) $(KIT_SRC) $(VLIB) $(OBJ)/libverilated.a -lpthread

# one archive for an integrator: the model, its API and the Verilated logic with its runtime
$(KIT_LIB): $(VLIB) $(LOOP_SRC) $(KIT_SRC) $(HEADERS)
	@rm -rf $(KIT_OBJ) $@
	@mkdir -p $(KIT_OBJ)
	@for f in $(LOOP_SRC) $(KIT_SRC); do \
	  $(CXX) $(CXXFLAGS) $(VINC) $(KIT_INC) -c $$f -o $(KIT_OBJ)/$$(basename $$f .cpp).o || exit 1; done
	@cd $(KIT_OBJ) && ar x $(abspath $(VLIB)) && ar x $(abspath $(OBJ)/libverilated.a)
	@ar crs $@ $(KIT_OBJ)/*.o

$(MODEL_BUILD)/api_test: model/api_test.cpp $(KIT_LIB)
	@$(CXX) $(CXXFLAGS) $(KIT_INC) -o $@ model/api_test.cpp $(KIT_LIB) -lpthread

$(MODEL_BUILD)/level_change: kit/example/level_change.cpp $(KIT_LIB)
	@$(CXX) $(CXXFLAGS) $(KIT_INC) -o $@ kit/example/level_change.cpp $(KIT_LIB) -lpthread

# the package's ladder alone, for the logic bench's scan of shifts_for
$(SCAN_LIB): $(RTL_PKG) model/ladder_scan.sv model/model.mk
	@mkdir -p $(MODEL_BUILD)
	@rm -rf $(SCAN_OBJ)
	@$(VERILATOR) --cc -Wno-fatal --top-module ladder_scan -Mdir $(SCAN_OBJ) $(RTL_PKG) model/ladder_scan.sv \
	  > $(MODEL_BUILD)/verilator_scan.log 2>&1 || { tail -30 $(MODEL_BUILD)/verilator_scan.log; exit 1; }
	@$(MAKE) -s -C $(SCAN_OBJ) -f Vladder_scan.mk OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 Vladder_scan__ALL.a \
	  >> $(MODEL_BUILD)/verilator_scan.log 2>&1 || { tail -30 $(MODEL_BUILD)/verilator_scan.log; exit 1; }

$(MODEL_BUILD)/logic_bench: $(VLIB) $(SCAN_LIB) model/logic_bench.cpp $(LOOP_SRC) $(HEADERS)
	@$(CXX) $(CXXFLAGS) $(VINC) -I$(SCAN_OBJ) -o $@ model/logic_bench.cpp $(LOOP_SRC) $(VLIB) $(SCAN_LIB) \
	  $(OBJ)/libverilated.a -lpthread

$(MODEL_BUILD)/model_test: model/model_test.cpp model/dco.cpp model/measure.cpp model/tables.cpp model/noise.cpp $(HEADERS)
	@mkdir -p $(MODEL_BUILD)
	@$(CXX) $(CXXFLAGS) -o $@ model/model_test.cpp model/dco.cpp model/measure.cpp model/tables.cpp model/noise.cpp

logic-bench-model: $(MODEL_BUILD)/logic_bench
	@$(MODEL_BUILD)/logic_bench tests/cases/tables_ss.txt tests/cases/tables_ff.txt

model-test: $(MODEL_BUILD)/model_test $(MODEL_BUILD)/api_test $(MODEL_BUILD)/level_change
	@$(MODEL_BUILD)/model_test tests/cases $(MODEL_BUILD)
	@$(MODEL_BUILD)/api_test tests/cases
