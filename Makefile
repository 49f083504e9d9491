# walphase build and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists check test signoff $(SIGNOFF_RUNS) loop loop-full crossings plots clean

all: netlists

netlists: $(NETLISTS)

# xschem exits without a netlist where HOME has no .xschem, and runs
# started together need an undo buffer in memory
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

include $(wildcard mk/*.mk)

# pytest gives way to the sign-off's runs on transistors when both run
check: all
	nice -n 5 $(PYTHON) -m pytest -q -rxX tests

# Every configuration in signoff/
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SIGNOFF_RUNS := $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-%)

signoff: $(SIGNOFF_RUNS)

# The stage's sign-off gives way to walphase's, whose loop and switch runs set the length of
# make test, and takes the cores that those leave idle
signoff-stage: SIGNOFF_NICE := nice -n 10

$(SIGNOFF_RUNS): signoff-%: all
	$(SIGNOFF_NICE) signoff run signoff/$*.toml

# The tests and every configuration's sign-off run side by side, since the sign-off keeps every
# core busy and the tests need one
test: all
	$(MAKE) --no-print-directory -j4 check $(SIGNOFF_RUNS)

loop: all
	signoff sim signoff/walphase.toml loop --corner tt

# The whole closed loop on transistors, from preset codes six fine steps short of lock to 16
# cycles held, about 75 minutes at tt; run before a release and recorded in the design notes
CORNER ?= tt
LOOP_FULL_CORNERS := $(if $(filter all,$(CORNER)),tt slow fast,$(CORNER))

loop-full: all
	@for corner in $(LOOP_FULL_CORNERS); do \
	  signoff sim benches/design.toml loop_full --corner $$corner || exit 1; \
	done

# Each block's own bench at the crossings of the specification's ranges, once before the corners
# count as closed; a bench's corners run one after another, since they share its run folder
CROSSINGS := slow_cold fast_hot_low fast_wcs slow_bcs
CROSSING_BENCHES := stage tdc rx pd div4 smux obuf
CROSSING_RUNS := $(CROSSING_BENCHES:%=crossings-%)

.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): crossings-%: all
	@mkdir -p $(BUILD)/crossings
	@failed=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/design.toml $* --corner $$corner > $(BUILD)/crossings/$*-$$corner.log 2>&1 \
	    || { echo "$* at $$corner failed, see $(BUILD)/crossings/$*-$$corner.log"; failed=1; }; \
	  cp $(BUILD)/signoff/design.sim.$*/spec/$*/$$corner/run.log $(BUILD)/crossings/$*-$$corner.run.log || failed=1; \
	done; exit $$failed

clean:
	rm -rf $(BUILD)

# Lock transient from the last whole loop run at tt (make loop-full; needs matplotlib)
plots:
	$(PYTHON) -m walphase.plots $(BUILD)/signoff/design.sim.loop_full/spec/loop_full/tt tt 1.2 doc/lock_transient_tt.png
