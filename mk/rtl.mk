# Controller RTL: the transistor loop's Icarus build and synthesis

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
RTL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_BUILD := $(BUILD)/rtl
RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: rtl synth

all: rtl

rtl: $(RTL_BUILD)/ctrl_cosim.vvp

# The d_cosim shim drives only the first top-level module, hence -s
$(RTL_BUILD)/ctrl_cosim.vvp: benches/ctrl_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ctrl_cosim -o $@ $^

# The netlist in JSON lets the tests check what the detector inputs drive
synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top walphase_ctrl; \
	  dfflibmap -liberty $(RTL_LIBERTY); abc -liberty $(RTL_LIBERTY); opt_clean; \
	  tee -o $(RTL_BUILD)/ctrl_stat.txt stat; tee -o $(RTL_BUILD)/ctrl_area.txt stat -liberty $(RTL_LIBERTY); \
	  read_liberty -lib $(RTL_LIBERTY); write_json $(RTL_BUILD)/walphase_ctrl.json"
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/ctrl_stat.txt
