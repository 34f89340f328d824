# Controller through the stock OpenROAD flow, and its routed netlist with wire capacitance
FLOW_OUT := build/flow
FLOW_RESULTS := $(FLOW_OUT)/results/ihp-sg13g2/medsup_ctrl/base
FLOW_SOURCES := flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl \
  flow/pdn.tcl flow/post_floorplan.tcl flow/post_cts.tcl flow/timing.tcl flow/run.sh

.PHONY: flow
flow: $(FLOW_OUT)/medsup_ctrl_routed.spice

$(FLOW_OUT)/timing_fast.rpt: $(CTRL_DIR)/medsup_ctrl_synth.v $(FLOW_SOURCES)
	flow/run.sh $(FLOW_OUT)
	$(PYTHON) -m meas.flow $(FLOW_OUT) > $(FLOW_OUT)/figures.txt && cat $(FLOW_OUT)/figures.txt

$(FLOW_OUT)/medsup_ctrl_routed.spice: $(FLOW_OUT)/timing_fast.rpt scripts/routed_spice.py scripts/ctrl_spice.py
	$(PYTHON) scripts/routed_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	  $(CTRL_LIB) $(CTRL_KIT_SPICE) $@ --synth $(CTRL_DIR)/medsup_ctrl_synth.json > $(FLOW_OUT)/cells.txt
	cat $(FLOW_OUT)/cells.txt
