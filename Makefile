# nuthatch-lo build and run targets

BUILD  ?= build
CONFIG ?= signoff/nuthatch_lo.toml
BENCH  ?= chain
CORNER ?= tt
PYTHON ?= python3

# The kit's xschemrc and .spiceinit read PDK; the machine default names another kit.
export PDK := ihp-sg13g2

CELLS    := bias_gen qvco_core lo_buffer phase_detector comparator trim_dac
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all setup netlists sim main test signoff dac-step chain-ramp clean

all: netlists logic

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder, so it gets its own.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

include mk/logic.mk

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

main: setup
	$(MAKE) sim BENCH=chain CORNER=tt

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) test-logic

signoff: all
	signoff run $(CONFIG)

# RECORDED RUNS
dac-step: all
	signoff sim $(CONFIG) dac_step --corner ss_cold

chain-ramp: all
	signoff sim $(CONFIG) chain_ramp --corner tt --samples 0

clean:
	rm -rf $(BUILD)

# README test command: unit tests, the logic's reset test, then every configuration.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check
check: setup test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
