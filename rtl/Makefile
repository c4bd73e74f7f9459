# Fractional path (mash111 + residue): benches, lint and the d_cosim builds.
# Everything is built into $(BUILD) (default rtl/build/), which is never committed.
#
#   make sim        Icarus bench tb/tb_mash.sv, then the word-by-word check against model/mash.py
#   make vsim       the same bench in Verilator (--binary --timing)
#   make lint       verilator --lint-only -Wall on the RTL (tops frac_top, sabspread_logic), the bench
#   make reset      tb/tb_reset.sv in Icarus: no unknown output from reset on
#   make cocotb     the cocotb benches around the plant in Icarus (cocotb_vl: in Verilator)
#   make synth      Yosys reads and synthesises sabspread_logic
#   make cosim      $(BUILD)/frac_top.vvp for d_cosim simulation="ivlng" (Icarus)
#   make cosim_vl   $(BUILD)/frac_top_vl.so for d_cosim through ngspice's vlnggen (Verilator)
#   make smoke      benches/cosim_smoke.py in $(BUILD)/smoke (ngspice + Icarus, 200 ns)
#   make logic      the sign-off command bench benches/logic.sh in $(BUILD)/logic
#   make clean
# Constants of the co-simulated block: N_INT, FRAC (ratio N_INT + FRAC/2^24), DIV_LAT.

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   ?= $(ROOT)/rtl/build
RTL     := $(ROOT)/rtl/mash111.sv $(ROOT)/rtl/residue.sv
TOP     := $(ROOT)/rtl/frac_top.sv
TB      := $(ROOT)/tb/tb_mash.sv
LOGIC   := $(RTL) $(addprefix $(ROOT)/rtl/,regs.sv seq.sv race.sv band_search.sv lock_det.sv tri_gen.sv \
           lms.sv sabspread_logic.sv)
N_INT   ?= 24
FRAC    ?= 1677722
DIV_LAT ?= 1

.PHONY: sim vsim lint reset cocotb cocotb_vl synth cosim cosim_vl smoke logic clean

$(BUILD):
	mkdir -p $@

$(BUILD)/tb_mash.vvp: $(RTL) $(TB) | $(BUILD)
	iverilog -g2012 -Wall -s tb_mash -Ptb_mash.DIV_LAT=$(DIV_LAT) -o $@ $(RTL) $(TB)

sim: $(BUILD)/tb_mash.vvp
	cd $(BUILD) && vvp -n tb_mash.vvp | tee sim.log
	grep -q '^FAILURES 0$$' $(BUILD)/sim.log
	python3 $(ROOT)/tb/check_mash.py $(BUILD)/mash_trace.txt | tee $(BUILD)/check.log
	grep -q '^mash_mismatches = 0$$' $(BUILD)/check.log

vsim: $(RTL) $(TB) | $(BUILD)
	verilator --binary --timing -Wall --top-module tb_mash -GDIV_LAT=$(DIV_LAT) \
	    -Mdir $(BUILD)/vobj -o Vtb_mash $(RTL) $(TB)
	cd $(BUILD) && ./vobj/Vtb_mash | tee vsim.log
	grep -q '^FAILURES 0$$' $(BUILD)/vsim.log
	python3 $(ROOT)/tb/check_mash.py $(BUILD)/mash_trace.txt | tee $(BUILD)/vcheck.log
	grep -q '^mash_mismatches = 0$$' $(BUILD)/vcheck.log

lint:
	verilator --lint-only -Wall --top-module frac_top -GDIV_LAT=$(DIV_LAT) $(RTL) $(TOP)
	verilator --lint-only --timing -Wall --top-module tb_mash $(RTL) $(TB)
	verilator --lint-only -Wall --top-module sabspread_logic $(LOGIC)

reset: | $(BUILD)
	iverilog -g2012 -Wall -s tb_reset -o $(BUILD)/tb_reset.vvp $(LOGIC) $(ROOT)/tb/tb_reset.sv
	cd $(BUILD) && vvp -n tb_reset.vvp | tee reset.log
	grep -q '^FAILURES 0$$' $(BUILD)/reset.log

cocotb:
	python3 $(ROOT)/tb/run_logic.py icarus $(BUILD)/cocotb_icarus

cocotb_vl:
	python3 $(ROOT)/tb/run_logic.py verilator $(BUILD)/cocotb_verilator

synth: | $(BUILD)
	cd $(BUILD) && TMPDIR=/tmp yosys -p "read_slang $(LOGIC); hierarchy -top sabspread_logic; \
	    synth -top sabspread_logic; stat" > synth.log
	tail -5 $(BUILD)/synth.log

cosim: $(BUILD)/frac_top.vvp

$(BUILD)/frac_top.vvp: $(RTL) $(TOP) | $(BUILD)
	iverilog -g2012 -s frac_top -Pfrac_top.N_INT=$(N_INT) -Pfrac_top.FRAC=$(FRAC) \
	    -Pfrac_top.DIV_LAT=$(DIV_LAT) -o $@ $(RTL) $(TOP)

cosim_vl: $(BUILD)/frac_top_vl.so

$(BUILD)/frac_top_vl.so: $(RTL) $(TOP) $(ROOT)/benches/cosim_smoke.py | $(BUILD)
	python3 -c "import sys; sys.path.insert(0, '$(ROOT)/benches'); import cosim_smoke; \
	    open('$(BUILD)/frac_top_vl.v', 'w').write(cosim_smoke.ADAPTOR)"
	cd $(BUILD) && ngspice vlnggen -- --top-module frac_top_vl -GN_INT=$(N_INT) \
	    -GFRAC=$(FRAC) -GDIV_LAT=$(DIV_LAT) frac_top_vl.v $(RTL) $(TOP) > vlnggen.log 2>&1
	test -f $@

smoke:
	python3 $(ROOT)/benches/cosim_smoke.py $(BUILD)/smoke

logic:
	SIGNOFF_DIR=$(BUILD)/logic $(ROOT)/benches/logic.sh

clean:
	rm -rf $(BUILD)
