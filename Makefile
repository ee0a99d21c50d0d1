# coqtile: make targets. Only `signoff` judges; these targets build and run.
#   make loop [CORNER=tt|ss|ff] [CYCLES=165]
#                                 the whole transistor loop at a corner (hours: see runs/);
#                                 fewer CYCLES show acquisition and lock only
#   make test                     builds from source, runs the measurement tests and signoff
#   make cosim                    the Verilated loop logic for ngspice's d_cosim
#   make tdc-cells                rewrites the TDC netlists from cells/gen/
CORNER ?= tt
CYCLES ?= 165
PY     ?= python3
BUILD  ?= build

.PHONY: all loop test meas-test signoff cosim tdc-cells clean

all: test

cosim:
	$(MAKE) -f benches/cosim.mk BUILD=$(BUILD)/cosim

# The whole transistor loop (every analog block on transistors, the logic through d_cosim),
# run through the sign-off tool's simulator so that models and corner are the tool's.
# Its output and the bench's own log are recorded in runs/loop-$(CORNER)-$(CYCLES).txt, failures too.
loop:
	@mkdir -p runs
	set -o pipefail; COQTILE_LOOP=whole COQTILE_CYCLES=$(CYCLES) signoff sim signoff/coqtile.toml loop --corner $(CORNER) 2>&1 \
	  | tee runs/loop-$(CORNER)-$(CYCLES).txt; rc=$$?; \
	  { echo "--- the loop bench's log (build/signoff/coqtile.sim.loop/spec/loop/$(CORNER)/command.log)"; \
	    cat build/signoff/coqtile.sim.loop/spec/loop/$(CORNER)/command.log; } >> runs/loop-$(CORNER)-$(CYCLES).txt; \
	  exit $$rc

# The TDC's netlists are written by generators (one leg per tap and comparator).
tdc-cells:
	$(PY) cells/gen/line.py cells/tdc_line.spice
	$(PY) cells/gen/comp.py cells/tdc_comp.spice
	$(PY) cells/gen/blocks.py cells

meas-test:
	$(PY) -m pytest tests -q

signoff:
	signoff lock
	signoff run signoff/coqtile.toml

test: cosim meas-test signoff

clean:
	rm -rf $(BUILD)
