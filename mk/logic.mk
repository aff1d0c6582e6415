BUILD    ?= build
IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC_DIR := $(BUILD)/logic

.PHONY: logic test-logic sar-bench

logic: $(LOGIC_DIR)/sar_cal.vvp

# d_cosim loads this file through ivlng, which takes the first top-level
# module as the model, so it must hold sar_cal alone.
$(LOGIC_DIR)/sar_cal.vvp: rtl/sar_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sar_cal -o $@ $<

$(LOGIC_DIR)/sar_reset_tb.vvp: tests/logic/sar_reset_tb.sv rtl/sar_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sar_reset_tb -o $@ $^

test-logic: $(LOGIC_DIR)/sar_reset_tb.vvp
	$(VVP) -n $<

sar-bench:
	SIGNOFF_DIR=$(BUILD)/sar_bench bash benches/sar_bench.sh
