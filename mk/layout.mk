# drawn sampling core
LAYOUT_DIR := build/layout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout: $(LAYOUT_DIR)/core.gds

$(LAYOUT_DIR)/core.gds: scripts/layout_core.py spice/core.spice spice/divider.spice spice/comparator.spice
	mkdir -p $(LAYOUT_DIR) && rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) scripts/layout_core.py $@
