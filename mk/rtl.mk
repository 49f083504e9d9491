# Controller RTL: Icarus builds, testbench, synthesis and the loop plant

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
NGSPICE ?= ngspice
RTL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_BUILD := $(BUILD)/rtl
LOOP_PLANT := $(RTL_BUILD)/loop_behavioural_plant.so

.PHONY: rtl rtl-test rtl-boundary synth

all: rtl

rtl: $(RTL_BUILD)/ctrl_cosim.vvp $(RTL_BUILD)/tb_ctrl.vvp $(RTL_BUILD)/tb_boundary.vvp $(LOOP_PLANT)

$(RTL_BUILD)/ctrl_cosim.vvp: rtl/ctrl_cosim.sv rtl/ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ctrl_cosim -o $@ $^

$(RTL_BUILD)/tb_ctrl.vvp: tests/rtl/tb_ctrl.sv rtl/sim/plant.sv rtl/ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_ctrl -o $@ $^

$(RTL_BUILD)/tb_boundary.vvp: tests/rtl/tb_boundary.sv rtl/sim/plant.sv rtl/ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_boundary -o $@ $^

# Relock from kept codes after a 10 C drift over the band (design review S5);
# its figures are judged by tests/test_rtl.py
rtl-boundary: $(RTL_BUILD)/tb_boundary.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/tb_boundary.log

# The summary line is missing when vvp stops early
rtl-test: $(RTL_BUILD)/tb_ctrl.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/tb_ctrl.log
	@grep -q '^cases = [0-9]* failures = 0$$' $(RTL_BUILD)/tb_ctrl.log
	@! grep -q '^FAIL' $(RTL_BUILD)/tb_ctrl.log

synth: rtl/ctrl.sv
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang rtl/ctrl.sv; synth -top ctrl; \
	  dfflibmap -liberty $(RTL_LIBERTY); abc -liberty $(RTL_LIBERTY); \
	  tee -o $(RTL_BUILD)/ctrl_stat.txt stat"
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/ctrl_stat.txt

# vlnggen stops on a header left in its folder, and leaves no .so when the
# build fails, so each build gets a fresh folder
$(LOOP_PLANT): benches/loop_behavioural_plant.v
	rm -rf $(RTL_BUILD)/plant
	mkdir -p $(RTL_BUILD)/plant
	cd $(RTL_BUILD)/plant && $(NGSPICE) vlnggen -- --timing -Wno-ASCRANGE $(abspath $<) \
	  > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(RTL_BUILD)/plant/loop_behavioural_plant.so || { cat $(RTL_BUILD)/plant/vlnggen.log; exit 1; }
	cp $(RTL_BUILD)/plant/loop_behavioural_plant.so $@
