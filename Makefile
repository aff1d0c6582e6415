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

.PHONY: all setup netlists sim main test signoff dac-step trim-sweep trim-estimate chain-ramp chain-long supply crossings datasheet-plots clean

all: netlists logic model layout

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder, so it gets its own.
# The symbol sets the port order of the netlist, so it is a prerequisite too.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

include mk/logic.mk
include mk/flow.mk
include mk/model.mk
include mk/layout.mk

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
# Outside CI for their time; each runs its corners side by side, one thread a
# run, and fails when any run fails. Logs go to $(BUILD)/recorded.
CORNERS   := tt ss_cold ss_hot ff_hot
CROSSINGS := ff_hot_low ss_cold_bcs ss_hot_bcs ff_hot_wcs
CROSSING_BENCHES := bias comparator_check dac_step startup tune trim
RECORDED  := $(BUILD)/recorded

define side_by_side
@mkdir -p $(RECORDED); status=0; pids=""; \
for item in $(2); do \
  ( $(1) ) > $(RECORDED)/$(3)_$$item.log 2>&1 & pids="$$pids $$!"; \
done; \
for pid in $$pids; do wait $$pid || status=1; done; \
for item in $(2); do echo "== $(3) $$item"; tail -n 4 $(RECORDED)/$(3)_$$item.log; done; \
exit $$status
endef

dac-step: all
	signoff sim $(CONFIG) dac_step --corner ss_cold --samples 0

trim-sweep: all
	$(call side_by_side,signoff sim $(CONFIG) trim_sweep --corner $$item --samples 0 \
	  --out $(RECORDED)/trim_sweep_$$item,$(CORNERS),trim_sweep)

# The trim bench on the core's schematic with spice/qvco_core_estimate.spice,
# then on the extracted core, at each corner. A missed row is no failure here
# (trim_step_mid is pending): the target fails when a run gives no figures.
ESTIMATE_CORNERS := tt ss_hot

trim-estimate: all
	$(call side_by_side,failed=0; \
	  signoff sim $(CONFIG) trim --corner $$item --samples 0 --schematic \
	  -D core_estimate=spice/qvco_core_estimate.spice --out $(RECORDED)/trim_estimate_$$item; \
	  signoff sim $(CONFIG) trim --corner $$item --samples 0 --out $(RECORDED)/trim_extracted_$$item; \
	  for run in estimate extracted; do \
	    grep -q '^trim_step_mid' $(RECORDED)/trim_$${run}_$$item/spec/values.csv || failed=1; \
	  done; exit $$failed,$(ESTIMATE_CORNERS),trim_estimate)

chain-ramp: all
	$(call side_by_side,signoff sim $(CONFIG) chain_ramp --corner $$item --samples 0 \
	  --out $(RECORDED)/chain_ramp_$$item,$(CORNERS),chain_ramp)

chain-long: all
	$(call side_by_side,signoff sim $(CONFIG) chain_long --corner $$item --samples 0 \
	  --out $(RECORDED)/chain_long_$$item,$(CORNERS),chain_long)

# Supply current of each block at tt, for the datasheet's power table.
supply: all
	signoff sim $(CONFIG) supply --corner tt --samples 0 --out $(RECORDED)/supply_tt

crossings: all
	$(call side_by_side,failed=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$item --samples 0 \
	  --out $(RECORDED)/crossings_$$item/$$bench || failed=1; done; exit $$failed,$(CROSSINGS),crossings)

# Curves of doc/datasheet.md from the records of make check and make trim-sweep
datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py $(BUILD)/signoff/nuthatch_lo $(RECORDED) doc/plots

clean:
	rm -rf $(BUILD)

# README test command: unit tests, the logic's reset test, then every
# configuration, side by side, each exit code checked.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Runs at a time for each configuration: one a core. The runs are CPU-bound
# single-thread ngspice processes; each chain run starts two of them (the first
# calibration and the recalibration, benches/chain.py), so that the
# recalibration rows, which come after the specification's table, start in the
# first minute. More jobs than cores cost CPU time: with two a core the calmodel
# and trim runs took about 1.5 times the CPU time of the schedule
# (doc/cpu_time.rst, "Measured").
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: check
check: setup test
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(SIGNOFF_JOBS) > $(BUILD)/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat $(BUILD)/signoff_$$name.log; \
	done; \
	exit $$status
