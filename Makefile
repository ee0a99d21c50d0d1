# coqtile make targets; only `signoff` judges, these build and run
#   make model [CORNER=tt|ss|ff] [FROM=600] [TO=750]   block benches at the corner, tables, the C++ loop model (minutes)
#   make test                                          builds from source, runs the tests and the sign-off (what CI runs)
#   make loop [CORNER=tt|ss|ff] [CYCLES=165]            the whole transistor loop at a corner, hours (see README); it ends 51
#                                                      reference cycles after its step (the first rise after the lock flag), CYCLES caps it
#   make level-change [CORNER=tt|ss|ff]                one level change 600 -> 750 MHz, every block on transistors,
#                                                      started in lock at 600 MHz (design review R6), about an hour; runs/
#   make logic-bench                                   the logic bench around the model, and the Icarus reset test
#   make logic-unit                                    the logic's unit testbenches (tests/logic)
#   make flow                                          the logic through the kit's OpenROAD flow, routed in build/flow; runs/flow.txt
#   make cosim                                         the Verilated loop logic for ngspice's d_cosim
#   make divider-pstep                                 the divider's p-step records at ss and ff (runs/)
#   make crossings                                     dco, dco_fine and tdc at the crossings (signoff/crossings.toml), recorded in runs/
#   make deck DECK=benches/blk_X.sp [CORNER=]          a design deck with the corner's kit header
#   make tdc-gds                                       draws the TDC lines (build/gds) and runs signoff's drc, lvs and
#                                                      extraction on them; make tdc-png redraws doc/plots/tdc_line_layout.png
CORNER ?= tt
CYCLES ?= 165
FROM   ?= 600
TO     ?= 750
PY     ?= python3
JOBS   ?= 4
BUILD  ?= build
GDS_DIR ?= build/gds
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(abspath $(BUILD)/logic))

.PHONY: all model loop level-change test docs meas-test model-test logic-bench signoff cosim divider-pstep crossings deck clean \
        tdc-draw tdc-gds tdc-png

all: test

cosim:
	$(MAKE) -f benches/cosim.mk BUILD=$(BUILD)/cosim

# blocks bench through the sign-off tool's simulator, so that models and corner are the tool's
model: tdc-draw
	COQTILE_FROM=$(FROM) COQTILE_TO=$(TO) signoff sim signoff/coqtile.toml blocks --corner $(CORNER) \
	  --out $(BUILD)/model/$(CORNER)

# whole transistor loop; output and the bench's own log recorded in runs/, failures too
loop: tdc-draw
	@mkdir -p runs
	set -o pipefail; COQTILE_LOOP=whole COQTILE_CYCLES=$(CYCLES) signoff sim signoff/coqtile.toml loop --corner $(CORNER) \
	  --out $(BUILD)/loop/$(CORNER) 2>&1 | tee runs/loop-$(CORNER)-$(CYCLES).txt; rc=$$?; \
	  { echo "--- the loop bench's log ($(BUILD)/loop/$(CORNER)/spec/loop/$(CORNER)/command.log)"; \
	    cat $(BUILD)/loop/$(CORNER)/spec/loop/$(CORNER)/command.log; } >> runs/loop-$(CORNER)-$(CYCLES).txt; \
	  exit $$rc

# one level change on transistors; output and the bench's own log recorded in runs/, failures too.
# signoff sim exits non-zero here because the loop bench's rows are not measured in this mode,
# so the target's status is the bench's own verdict, level_change_ok = 1 in its log
level-change: tdc-draw
	@mkdir -p runs
	COQTILE_LOOP=level signoff sim signoff/coqtile.toml loop --corner $(CORNER) \
	  --out $(BUILD)/level/$(CORNER) 2>&1 | tee runs/level-change-$(CORNER).txt; \
	  log=$(BUILD)/level/$(CORNER)/spec/loop/$(CORNER)/command.log; \
	  { echo "--- the loop bench's log ($$log)"; cat $$log; } >> runs/level-change-$(CORNER).txt; \
	  grep -q '^level_change_ok = 1$$' $$log

logic-bench:
	$(MAKE) -s -f model/model.mk MODEL_BUILD=$(LOGIC_DIR)/model logic-bench-model
	$(MAKE) -s -f tests/logic/logic.mk LOGIC_BUILD=$(LOGIC_DIR)/reset reset-test

# the logic's unit testbenches (tests/logic), each must print failures = 0
.PHONY: logic-unit
logic-unit:
	@mkdir -p $(BUILD)
	@set -o pipefail; $(MAKE) -s -f tests/logic/logic.mk LOGIC_BUILD=$(abspath $(BUILD))/logic-unit unit-tests \
	  | tee $(BUILD)/logic-unit.txt
	@n=$$(grep -c '^failures = ' $(BUILD)/logic-unit.txt); bad=$$(grep '^failures = ' $(BUILD)/logic-unit.txt | grep -vc '= 0$$'); \
	  echo "logic-unit: $$n benches, $$bad with failures"; test "$$n" -eq 7 && test "$$bad" -eq 0

# the logic's routed run and its figures, recorded in runs/, failures too; NUM_CORES (default 2)
# goes to the flow. FLOW_STOP=grt (or an earlier stage) ends the run there, and the bench fails
# for the figures it could not read.
.PHONY: flow
flow:
	@mkdir -p runs
	set -o pipefail; { echo "# flow: python3 flow/run.py $(BUILD)/flow$(if $(FLOW_STOP), --stop $(FLOW_STOP)), written by make flow"; \
	  $(PY) flow/run.py $(BUILD)/flow $(if $(FLOW_STOP),--stop $(FLOW_STOP)) 2>&1; } | tee runs/flow.txt

divider-pstep:
	$(PY) benches/pstep.py --corner ss --record runs/divider-pstep-ss.txt
	$(PY) benches/pstep.py --corner ff --record runs/divider-pstep-ff.txt

# corners beyond the sign-off's three, once outside CI; the table and the run's output are recorded
crossings: tdc-draw
	@mkdir -p runs
	set -o pipefail; signoff sim signoff/crossings.toml dco dco_fine tdc -j $(JOBS) --out $(BUILD)/crossings 2>&1 \
	  | tee $(BUILD)/crossings.out; rc=$$?; \
	  { echo "# crossings: signoff sim signoff/crossings.toml dco dco_fine tdc (the TDC lines extracted, every other block schematic), written by make crossings"; \
	    echo; cat $(BUILD)/crossings/spec/table.md; echo; echo "--- the run's output"; cat $(BUILD)/crossings.out; } \
	  > runs/crossings.txt; exit $$rc

deck:
	$(PY) benches/pstep.py --corner $(CORNER) --deck $(DECK)

meas-test:
	$(PY) -m pytest tests -q

model-test:
	$(MAKE) -s -f model/model.mk MODEL_BUILD=$(abspath $(BUILD)/model-test) model-test

# the drawn TDC lines; the path is the one signoff/*.toml name
tdc-draw:
	@mkdir -p $(GDS_DIR)
	rm -f $(GDS_DIR)/tdc_line.gds
	TDC_GDS_DIR=$(GDS_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/tdc_line.tcl > $(GDS_DIR)/magic.log 2>&1 \
	  || { cat $(GDS_DIR)/magic.log; exit 1; }
	@test -s $(GDS_DIR)/tdc_line.gds || { cat $(GDS_DIR)/magic.log; echo "tdc-draw: no GDS written"; exit 1; }

tdc-gds: tdc-draw
	signoff run signoff/tdc_line.toml --only drc,lvs,pex

tdc-png: tdc-draw
	$(PYTHON_EXE) layout/plot_gds.py $(GDS_DIR)/tdc_line.gds doc/plots/tdc_line_layout.png

signoff: tdc-draw
	signoff lock
	signoff run signoff/tdc_line.toml; rc=$$?; signoff run signoff/coqtile.toml && exit $$rc

test: cosim meas-test model-test logic-unit signoff
	$(MAKE) docs

# the kit's tables, the plots and the datasheet, all from the sign-off run just made
docs:
	$(MAKE) kit
	$(MAKE) plots
	$(MAKE) datasheet

# doc/datasheet.md from a finished sign-off run: make datasheet [RUN="CI run of abc1234"]
# [DATASHEET_FROM=build/signoff] [RUN_COMMIT=abc1234] [DATASHEET_KIT=kit]
DATASHEET_FROM ?= $(BUILD)/signoff
DATASHEET_KIT  ?= kit
RUN_COMMIT     ?= $(shell git rev-parse --short HEAD)
RUN_LABEL       = $(if $(RUN),$(RUN),sign-off run at commit $(RUN_COMMIT))
# one model binary serves the kit's tables and the plots
DOCS_MODEL     ?= $(abspath $(BUILD))/docs/model
.PHONY: datasheet
datasheet:
	$(PY) doc/make_datasheet.py $(DATASHEET_FROM) --kit $(DATASHEET_KIT) --commit '$(RUN_COMMIT)' \
	  $(if $(RUN),--run '$(RUN)') --out doc/datasheet.md

# doc/plots/*.png but the layout's, from a finished sign-off run and the model on its tables:
# make plots [PLOTS_FROM=build/signoff/coqtile] [RUN="CI run of abc1234"], with matplotlib
PLOTS_FROM  ?= $(BUILD)/signoff/coqtile
PLOTS_BUILD ?= $(BUILD)/plots
.PHONY: plots
plots:
	$(MAKE) -s -f model/model.mk MODEL_BUILD=$(DOCS_MODEL) model-bin
	$(PY) doc/plots/make_plots.py $(PLOTS_FROM) --model $(DOCS_MODEL)/coqtile_model --work $(PLOTS_BUILD) \
	  --run '$(RUN_LABEL)'

# kit/levels.md and kit/startup.md from the three corners' tables of a finished sign-off run:
# make kit [KIT_FROM=build/signoff/coqtile] [RUN="CI run of abc1234"]
KIT_FROM  ?= $(BUILD)/signoff/coqtile
.PHONY: kit
kit:
	$(MAKE) -s -f model/model.mk MODEL_BUILD=$(DOCS_MODEL) model-bin
	$(PY) kit/make_kit.py --model $(DOCS_MODEL)/coqtile_model --signoff $(KIT_FROM) --out kit \
	  --run '$(RUN_LABEL)'

clean:
	rm -rf $(BUILD)
