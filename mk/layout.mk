BUILD   ?= build
MAGIC   ?= magic
KLAYOUT ?= klayout

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
LAYOUT_DIR := $(BUILD)/layout
SUBCKTS    := $(BUILD)/xschem/bias_gen.sub.spice $(BUILD)/xschem/lo_buffer.sub.spice

.PHONY: layout layout-picture

layout: $(LAYOUT_DIR)/qvco_core.gds $(SUBCKTS)

layout-picture: doc/qvco_core_layout.png

# Magic writes qvco_core_drawn.gds and the cells' .mag files where it runs,
# and exits 0 even when the script stops on an error.
$(LAYOUT_DIR)/qvco_core_drawn.gds: layout/qvco_core.tcl
	@mkdir -p $(@D) && rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1
	@test -s $@ || { grep -i -m3 error $(@D)/magic.log; exit 1; }

$(LAYOUT_DIR)/qvco_core.gds: $(LAYOUT_DIR)/qvco_core_drawn.gds layout/rppd_extblock.py
	$(KLAYOUT) -zz -r layout/rppd_extblock.py -rd source=$< -rd target=$@

doc/qvco_core_layout.png: $(LAYOUT_DIR)/qvco_core.gds layout/plot_layout.py
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@ -rd lyp=$(LAYERS)

# xschem comments out the top cell's .subckt and .ends; benches that include
# a cell beside the one they sign off need them back.
$(BUILD)/xschem/%.sub.spice: $(BUILD)/xschem/%.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@
