# coqtile make targets; only `signoff` judges, these build and run
#   make model [CORNER=tt|ss|ff] [FROM=600] [TO=750]   block benches at the corner, tables, the C++ loop model (minutes)
#   make test                                          builds from source, runs the tests and the sign-off (what CI runs)
#   make loop [CORNER=tt|ss|ff] [CYCLES=165]            the whole transistor loop at a corner, hours (see README); it ends 51
#                                                      reference cycles after its step (the first rise after the lock flag), CYCLES caps it
#   make level-change [CORNER=tt|ss|ff]                one level change 600 -> 750 MHz, every block on transistors,
#                                                      started in lock at 600 MHz (design review R6), about an hour; runs/
#   make logic-bench                                   the logic bench around the model, and the Icarus reset test
#   make cosim                                         the Verilated loop logic for ngspice's d_cosim
#   make divider-pstep                                 the divider's p-step records at ss and ff (runs/)
#   make crossings                                     dco, dco_fine and tdc at the crossings (signoff/crossings.toml), recorded in runs/
#   make deck DECK=benches/blk_X.sp [CORNER=]          a design deck with the corner's kit header
CORNER ?= tt
CYCLES ?= 165
FROM   ?= 600
TO     ?= 750
PY     ?= python3
JOBS   ?= 4
BUILD  ?= build
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(abspath $(BUILD)/logic))

.PHONY: all model loop level-change test meas-test model-test logic-bench signoff cosim divider-pstep crossings deck clean

all: test

cosim:
	$(MAKE) -f benches/cosim.mk BUILD=$(BUILD)/cosim

# blocks bench through the sign-off tool's simulator, so that models and corner are the tool's
model:
	COQTILE_FROM=$(FROM) COQTILE_TO=$(TO) signoff sim signoff/coqtile.toml blocks --corner $(CORNER) \
	  --out $(BUILD)/model/$(CORNER)

# whole transistor loop; output and the bench's own log recorded in runs/, failures too
loop:
	@mkdir -p runs
	set -o pipefail; COQTILE_LOOP=whole COQTILE_CYCLES=$(CYCLES) signoff sim signoff/coqtile.toml loop --corner $(CORNER) \
	  --out $(BUILD)/loop/$(CORNER) 2>&1 | tee runs/loop-$(CORNER)-$(CYCLES).txt; rc=$$?; \
	  { echo "--- the loop bench's log ($(BUILD)/loop/$(CORNER)/spec/loop/$(CORNER)/command.log)"; \
	    cat $(BUILD)/loop/$(CORNER)/spec/loop/$(CORNER)/command.log; } >> runs/loop-$(CORNER)-$(CYCLES).txt; \
	  exit $$rc

# one level change on transistors; output and the bench's own log recorded in runs/, failures too.
# signoff sim exits non-zero here because the loop bench's rows are not measured in this mode,
# so the target's status is the bench's own verdict, level_change_ok = 1 in its log
level-change:
	@mkdir -p runs
	COQTILE_LOOP=level signoff sim signoff/coqtile.toml loop --corner $(CORNER) \
	  --out $(BUILD)/level/$(CORNER) 2>&1 | tee runs/level-change-$(CORNER).txt; \
	  log=$(BUILD)/level/$(CORNER)/spec/loop/$(CORNER)/command.log; \
	  { echo "--- the loop bench's log ($$log)"; cat $$log; } >> runs/level-change-$(CORNER).txt; \
	  grep -q '^level_change_ok = 1$$' $$log

logic-bench:
	$(MAKE) -s -f model/model.mk MODEL_BUILD=$(LOGIC_DIR)/model logic-bench-model
	$(MAKE) -s -f tests/logic/logic.mk LOGIC_BUILD=$(LOGIC_DIR)/reset reset-test

divider-pstep:
	$(PY) benches/pstep.py --corner ss --record runs/divider-pstep-ss.txt
	$(PY) benches/pstep.py --corner ff --record runs/divider-pstep-ff.txt

# corners beyond the sign-off's three, once outside CI; the table and the run's output are recorded
crossings:
	@mkdir -p runs
	set -o pipefail; signoff sim signoff/crossings.toml dco dco_fine tdc -j $(JOBS) --out $(BUILD)/crossings 2>&1 \
	  | tee $(BUILD)/crossings.out; rc=$$?; \
	  { echo "# crossings: signoff sim signoff/crossings.toml dco dco_fine tdc (schematic), written by make crossings"; \
	    echo; cat $(BUILD)/crossings/spec/table.md; echo; echo "--- the run's output"; cat $(BUILD)/crossings.out; } \
	  > runs/crossings.txt; exit $$rc

deck:
	$(PY) benches/pstep.py --corner $(CORNER) --deck $(DECK)

meas-test:
	$(PY) -m pytest tests -q

model-test:
	$(MAKE) -s -f model/model.mk MODEL_BUILD=$(abspath $(BUILD)/model-test) model-test

signoff:
	signoff lock
	signoff run signoff/coqtile.toml

test: cosim meas-test model-test signoff

clean:
	rm -rf $(BUILD)
