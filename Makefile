# coqtile: make targets. Only `signoff` judges; these targets build and run.
#   make loop [CORNER=tt|ss|ff]   the whole transistor loop at a corner (minutes: see runs/)
#   make test                     builds from source, runs the measurement tests and signoff
#   make cosim                    the Verilated loop logic for ngspice's d_cosim
CORNER ?= tt
PY     ?= python3
BUILD  ?= build

.PHONY: all loop test meas-test signoff cosim clean

all: test

cosim:
	$(MAKE) -f benches/cosim.mk BUILD=$(BUILD)/cosim

# The whole transistor loop (every analog block on transistors, the logic through d_cosim),
# run through the sign-off tool's simulator so that models and corner are the tool's.
# Its output is recorded in runs/loop-$(CORNER).txt, failures too.
loop:
	@mkdir -p runs
	set -o pipefail; COQTILE_LOOP=whole signoff sim signoff/coqtile.toml loop --corner $(CORNER) 2>&1 \
	  | tee runs/loop-$(CORNER).txt

meas-test:
	$(PY) -m pytest tests -q

signoff:
	signoff lock
	signoff run signoff/coqtile.toml

test: cosim meas-test signoff

clean:
	rm -rf $(BUILD)
