BUILD ?= build

.PHONY: sar-flow

# Stock flow on sar_cal with its route and timing figures
sar-flow:
	SIGNOFF_DIR=$(BUILD)/flow bash benches/sar_flow.sh
