export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export TMPDIR := /tmp
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CELLS := becat_leg becat_driver becat_reference becat_comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

all: build

build: netlists build/cosim/becat_ctrl_cosim.vvp build/synth/becat_ctrl.spice

netlists: $(NETLISTS)

# committed copies of the locked limits, refreshed by hand
# This stays out of the build, so CI never reads ../shared and signoff's lock
# check compares the committed copies.
lock:
	@test -d ../shared/lock || { echo "lock: no ../shared/lock beside the project"; exit 1; }
	rsync -rl --exclude pending ../shared/lock/ .
	test -f signoff/becat.limits.toml
	test -f signoff/becat_array.limits.toml

# wake-up calibration at typical: prints the code and r50
calibration: build
	signoff sim signoff/becat.toml calibration --corner tt --samples 0 | tee build/calibration.log
	grep -E '^(code|r50_ohm|code_final_us|current_ma) = |^code trace' \
	  build/signoff/becat.sim.calibration/spec/calibration/tt/post.log

test: build
	python3 -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) ctrl-test

# the whole check: unit tests, then every configuration signed off
# The macro's run takes most of the time and leaves cores idle in its
# serial steps, so the drawn blocks' runs go one after another beside it.
# Every run goes on after another has failed; each log is printed whole.
# The macro's run takes five cores and the blocks' runs two, seven in all:
# whole-macro runs are bound by memory, and eight calibration runs side by
# side took 1.3 times the CPU time each of four.
BLOCK_CONFIGURATIONS := $(filter-out signoff/becat.toml,$(CONFIGURATIONS))

check: test
	@status=0; \
	signoff run signoff/becat.toml -j 5 > build/becat.signoff.log 2>&1 & macro=$$!; \
	for configuration in $(BLOCK_CONFIGURATIONS); do \
	  signoff run $$configuration -j 2 > build/$$(basename $$configuration .toml).signoff.log 2>&1 || status=1; \
	done; \
	wait $$macro || status=1; \
	for configuration in $(BLOCK_CONFIGURATIONS) signoff/becat.toml; do \
	  echo "signoff run $$configuration"; cat build/$$(basename $$configuration .toml).signoff.log; \
	done; \
	exit $$status

# xschem writes a cell's subcircuit parameters only when the cell sits below
# a parent, so each cell is netlisted through a one-instance wrapper; its exit
# status is 10 even for a whole netlist, so the written subcircuit is checked
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem/wrap $(HOME)/.xschem
	printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/wrap/wrap_$*.sch
	rm -f build/xschem/wrap/wrap_$*.spice
	-cd build/xschem/wrap && xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc \
	  --tcl 'set undo_type memory' -o . wrap_$*.sch
	awk '/^\.subckt $* /,/^\.ends/' build/xschem/wrap/wrap_$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

-include mk/*.mk

.PHONY: all build netlists lock calibration test check
