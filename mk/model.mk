BUILD   ?= build
OPENVAF ?= openvaf

MODEL_DIR := $(BUILD)/model

.PHONY: model model-card

model: $(MODEL_DIR)/calmodel.osdi $(MODEL_DIR)/sar_cal_card.spice $(BUILD)/logic/sar_cal.vvp

# OpenVAF tunes for the host processor unless told otherwise.
$(MODEL_DIR)/calmodel.osdi: model/calmodel.va
	@mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic -o $@ $<

# d_cosim hands the .vvp name to Icarus as written, and ngspice expands no
# environment variable in it, so a deck run straight from the shell could not
# name it through $ROOT. The model decks include this card instead, which
# holds the absolute path and is rewritten on every build.
$(MODEL_DIR)/sar_cal_card.spice: model-card
	@mkdir -p $(@D)
	@echo '.model sar_cal_model d_cosim simulation="ivlng" sim_args=["$(abspath $(BUILD))/logic/sar_cal.vvp"] delay=100p' > $@
