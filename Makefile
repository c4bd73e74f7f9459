# sabspread: netlists, benches, tests.
#   make        netlist the loop, run the tt benches (osc, loop, frac, logic, polarity) and the
#               behavioural loop, write doc/results.md
#   make test   pytest, the RTL benches, then the whole sign-off (signoff run)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/sabspread.toml
export TMPDIR ?= /tmp

#   (make -j5 runs the tt benches side by side: about 40 minutes on 8 cores)
.PHONY: all netlist tt test pytest rtl signoff speed plots behav clean

all: netlist
	$(MAKE) -j5 tt behav
	python3 benches/results.py > doc/results.md

include Makefile.xschem

TT_BENCHES := osc loop frac logic polarity
tt: $(addprefix sim-,$(TT_BENCHES))

sim-%: netlist
	signoff sim $(CONFIG) $* --corner tt | tee build/sim_$*.txt

test: netlist pytest rtl signoff

pytest:
	python3 -m pytest -q tests

rtl:
	$(MAKE) -C rtl sim reset

signoff: netlist
	signoff run $(CONFIG)

# The behavioural loop (stand-ins of benches/standins): lock and pull-in from both sides, tt.
behav: netlist
	python3 benches/loop_behav.py | tee build/behav.txt

speed: netlist
	signoff sim $(CONFIG) speed --corner tt | tee build/sim_speed.txt

plots:
	python3 benches/plot_lock.py build/signoff/sabspread.sim.loop/spec/loop/tt/loop_cycles.csv \
	  build/signoff/sabspread.sim.frac/spec/frac/tt/frac_cycles.csv \
	  build/signoff/sabspread.sim.frac/spec/frac/tt/frac_off_cycles.csv doc/plots/lock.png

clean:
	rm -rf build
