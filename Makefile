# sabspread: netlists, benches, tests.
#   make        netlist and draw the loop, run every bench at tt and write build/results.md; a
#               missed row is printed, and the job fails only when a bench cannot run
#   make test   pytest, the RTL benches, then the whole sign-off (signoff run), the gate
#   make blocks  the block benches at the five corners, into doc/blocks_measured.md
#   make loop-transistor  the whole transistor loop at the five corners, five runs side by
#               side, into doc/loop_transistor.md (a section of doc/results.md)
#   make crossings  the block benches, osc and cdac_charge at the crossings of the ranges
#               (benches/crossings.toml), into doc/crossings.md; 66 minutes with two runs at a time
#   make model-example   the model's figures on the example tt parameters (tests/cases)
#   make model-study     loop forms, RC sweep and LMS study on the same parameters
#   make datasheet RUN=DIR LABEL=TEXT   doc/datasheet.md and its plots from a whole run
#   make fault-model     the model bench at tt with the planted CDAC fault (build/fault_model.txt)
#   make flow       the logic through Yosys and OpenROAD (asap7) into build/flow, with its figures
#   make flow-drc   the stock KLayout deck on that run's GDS
#   make flow-plot  that run's GDS -> doc/plots/logic_layout.png (generated, committed)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/sabspread.toml
export TMPDIR ?= /tmp

.PHONY: all netlist tt test pytest rtl signoff speed duty-step plots behav model-example model-study record datasheet \
	fault-model clean flow flow-drc flow-plot

TT_BENCHES := loop frac model race osc duty samp_timing cdac_charge polarity logic
# the race bench runs outside the whole sign-off (benches/race.toml)
CONFIG_race := benches/race.toml

# doc/results.md is the record of the last whole sign-off run and is left alone here.
all: netlist schematic-png
	@rm -f build/sim_*.txt build/sim_*.failed
	@status=0; $(MAKE) --no-print-directory -k -j6 tt || status=1; \
	python3 benches/results.py > build/results.md || status=1; \
	echo "make: build/results.md written from build/signoff"; \
	missed=$$(grep -H -E "^row .*(missed|not measured)" build/sim_*.txt 2>/dev/null | sed 's|^build/sim_||; s|\.txt:| |'); \
	if [ -n "$$missed" ]; then echo "make: rows missed at tt (bench, row):"; echo "$$missed"; \
	else echo "make: no row missed at tt"; fi; \
	failed=$$(ls build/sim_*.failed 2>/dev/null | sed 's|^build/sim_||; s|\.failed$$||' | tr '\n' ' '); \
	if [ -n "$$failed" ]; then echo "make: benches that could not run: $$failed"; status=1; \
	else echo "make: every bench ran"; fi; \
	exit $$status

include Makefile.xschem
include Makefile.blocks
include Makefile.crossings
include Makefile.looptr

tt: $(addprefix sim-,$(TT_BENCHES))

# One bench at tt. signoff exits 1 both for a missed row and for a bench that could not run;
# only the second fails this recipe, so every bench runs and each miss is printed at the end.
sim-%: netlist
	@mkdir -p build && rm -f build/sim_$*.failed
	@echo "[$$(date -u +%H:%M:%S)] $* started"
	@begin=$$(date -u +%s); \
	signoff sim $(or $(CONFIG_$*),$(CONFIG)) $* --corner tt > build/sim_$*.txt 2>&1; status=$$?; \
	minutes=$$(( ($$(date -u +%s) - begin + 30) / 60 )); \
	echo "[$$(date -u +%H:%M:%S)] $* ended after $$minutes min (signoff exit $$status)"; \
	cat build/sim_$*.txt; \
	if grep -q -E "not measured|exited with|^[Ee]rror|ERROR" build/sim_$*.txt; then \
	  touch build/sim_$*.failed; echo "$*: the bench could not run" >&2; exit 1; fi

# pytest and the RTL benches run beside the whole sign-off (about ten minutes of one core next
# to signoff's eight workers), every one to its end (-k); any failure fails the target.
test: netlist
	$(MAKE) --no-print-directory -k -j3 --output-sync=line pytest rtl signoff

pytest:
	python3 -m pytest -q tests

rtl:
	$(MAKE) -C rtl sim reset

signoff: netlist
	signoff run $(CONFIG)

# The record of one whole sign-off run: RUN is its build/signoff folder, LABEL names the run
# (commit, date, verdict). Writes doc/results.md, doc/margins.md, doc/datasheet.md with its
# plots, and the README's table and time table into build/.
record:
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo "usage: make record RUN=DIR LABEL=TEXT"; exit 2; }
	python3 benches/results.py $(RUN) "$(LABEL)" > doc/results.md
	python3 benches/margins.py $(RUN)/sabspread "$(LABEL)" > doc/margins.md
	mkdir -p build
	python3 benches/summary.py $(RUN)/sabspread > build/readme_results.md
	python3 benches/runtimes.py $(RUN)/sabspread > build/readme_times.md
	$(MAKE) --no-print-directory datasheet

# The datasheet reruns the model's noise and spread runs at two corners from the run's fitted
# parameters (about half a minute) and stops if they do not give the run's own figures.
datasheet:
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo "usage: make datasheet RUN=DIR LABEL=TEXT"; exit 2; }
	mkdir -p build
	python3 benches/datasheet.py $(RUN)/sabspread "$(LABEL)" doc/plots > build/datasheet.md
	mv build/datasheet.md doc/datasheet.md

# The behavioural loop (stand-ins of benches/standins): lock and pull-in from both sides, tt.
behav: netlist
	python3 benches/loop_behav.py | tee build/behav.txt

model-example:
	mkdir -p build
	python3 -m model.figures tests/cases/model_params_tt.json | tee build/model_example.txt
	python3 -m model.plot_noise tests/cases/model_params_tt.json doc/plots/noise_example.png

# About one minute on one core.
model-study:
	mkdir -p build
	python3 -m model.study tests/cases/model_params_tt.json | tee build/model_study.txt

speed: netlist
	signoff sim $(CONFIG) speed --corner tt | tee build/sim_speed.txt

# The duty bench's short runs against 12 ns runs at 1 ps, at tt.
duty-step: netlist
	signoff sim benches/duty_step.toml duty_step --corner tt | tee build/sim_duty_step.txt

# The model bench at tt on a copy of the last commit with the planted fault cdac_bit_swap: how
# the fault moves the model's rows (the whole sign-off catches it on cdac_carry_dnl). About 30
# minutes of one core.
fault-model:
	mkdir -p build
	copy=$$(mktemp -d) && git clone -q . $$copy/sabspread && cd $$copy/sabspread && \
	patch -p1 < tests/faults/cdac_bit_swap.patch && $(MAKE) --no-print-directory netlist > /dev/null && \
	signoff sim $(CONFIG) model --corner tt --at wl=1 > $(CURDIR)/build/fault_model.txt 2>&1; \
	cat $(CURDIR)/build/fault_model.txt; cd $(CURDIR); rm -rf $$copy; \
	grep -q "^row " build/fault_model.txt

plots:
	python3 benches/plot_lock.py build/signoff/sabspread.sim.loop/spec/loop/tt/integer_settle_cycles.csv \
	  build/signoff/sabspread.sim.frac/spec/frac/tt/frac_settle_cycles.csv \
	  build/signoff/sabspread.sim.frac/spec/frac/tt/frac_settle_cdac_off_cycles.csv doc/plots/lock.png

flow:
	bash flow/run.sh build/flow

flow-drc:
	test -f build/flow/results/asap7/sabspread_logic/base/6_final.gds || { echo "flow-drc: run make flow first"; exit 1; }
	make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/build/flow drc > build/flow/drc.log 2>&1 || { tail -20 build/flow/drc.log; exit 1; }
	python3 benches/flow_report.py --drc build/flow

flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py build/flow/results/asap7/sabspread_logic/base/6_final.gds \
	  doc/plots/logic_layout.png

clean:
	rm -rf build
