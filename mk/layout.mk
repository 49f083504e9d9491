# Stage layout, drawn by Magic from the kit's device generators

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STAGE_LEAVES := rdu cdu fine tapbuf relatch clatch drv
LVS_NETLISTS := $(STAGE_LEAVES:%=$(BUILD)/lvs/%.spice) $(BUILD)/lvs/stage.spice

.PHONY: layout lvs-netlists

all: layout

layout: $(BUILD)/gds/stage.gds $(BUILD)/gds/drv.gds lvs-netlists

lvs-netlists: $(LVS_NETLISTS)

# The drawn stage carries its own wires, so its LVS schematics drop the wire estimates
$(BUILD)/lvs/%.spice: $(BUILD)/netlist/%.spice
	@mkdir -p $(@D)
	sed '/cparasitic/d' $< > $@

$(BUILD)/lvs/stage.spice: spice/stage.spice
	@mkdir -p $(@D)
	sed '/cparasitic/d' $< > $@

# The script also draws the stage bench's driver
$(BUILD)/gds/stage.gds $(BUILD)/gds/drv.gds &: layout/stage.tcl
	@mkdir -p $(@D)
	@rm -f $(@D)/stage.gds $(@D)/drv.gds
	cd $(@D) && nice -n 10 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/stage.tcl) < /dev/null > stage.log 2>&1 \
	  || { tail -20 $(@D)/stage.log; exit 1; }
	@test -s $(@D)/stage.gds -a -s $(@D)/drv.gds || { echo "not written, see $(@D)/stage.log"; exit 1; }
