# Controller RTL: Icarus builds, testbenches and synthesis

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
RTL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_BUILD := $(BUILD)/rtl
RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: rtl rtl-test rtl-boundary rtl-cosim synth

all: rtl

rtl: $(RTL_BUILD)/ctrl_cosim.vvp $(RTL_BUILD)/tb_ctrl.vvp $(RTL_BUILD)/tb_boundary.vvp \
  $(RTL_BUILD)/tb_cosim.vvp

# The d_cosim shim drives only the first top-level module, hence -s
$(RTL_BUILD)/ctrl_cosim.vvp: benches/ctrl_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ctrl_cosim -o $@ $^

$(RTL_BUILD)/tb_%.vvp: tests/rtl/tb_%.sv rtl/sim/plant.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_$* -o $@ $^

$(RTL_BUILD)/tb_cosim.vvp: tests/rtl/tb_cosim.sv benches/ctrl_cosim.sv rtl/sim/plant.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_cosim -o $@ $^

# The wrapper of the transistor runs, started each way the loop deck can start it, around
# the plant at tt and 533 MHz, where the lock code is (1,0,26)
rtl-cosim: $(RTL_BUILD)/tb_cosim.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/tb_cosim.log
	$(VVP) -n $< +preset +range=1 +coarse=0 +fine=20 | tee -a $(RTL_BUILD)/tb_cosim.log
	$(VVP) -n $< +locked +range=1 +coarse=0 +fine=26 | tee -a $(RTL_BUILD)/tb_cosim.log

# Relock from kept codes after a 10 C drift over the band (design review S5);
# its figures are judged by tests/test_rtl.py
rtl-boundary: $(RTL_BUILD)/tb_boundary.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/tb_boundary.log

# The summary line is missing when vvp stops early
rtl-test: $(RTL_BUILD)/tb_ctrl.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/tb_ctrl.log
	@grep -q '^cases = [0-9]* failures = 0$$' $(RTL_BUILD)/tb_ctrl.log
	@! grep -q '^FAIL' $(RTL_BUILD)/tb_ctrl.log

# The netlist in JSON lets the tests check what the detector inputs drive
synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top walphase_ctrl; \
	  dfflibmap -liberty $(RTL_LIBERTY); abc -liberty $(RTL_LIBERTY); opt_clean; \
	  tee -o $(RTL_BUILD)/ctrl_stat.txt stat; tee -o $(RTL_BUILD)/ctrl_area.txt stat -liberty $(RTL_LIBERTY); \
	  read_liberty -lib $(RTL_LIBERTY); write_json $(RTL_BUILD)/walphase_ctrl.json"
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/ctrl_stat.txt
