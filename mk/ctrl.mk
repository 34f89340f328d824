# Controller: d_cosim library, synthesis to kit stdcells, stdcell SPICE, RTL testbench
PDK_ROOT ?= /opt/pdk
CTRL_DIR := build/ctrl
CTRL_RTL := rtl/medsup_ctrl.sv
CTRL_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB := $(CTRL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_KIT_SPICE := $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice

# Drive strengths above 1 and the delay, tristate and hold cells leak more than the
# controller can afford, and it has no timing to meet. xnor2_1 leaks about 195 pW,
# more than the two or three NAND and NOR cells that replace it in the count.
CTRL_DONT_USE := sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16 sg13g2_dlygate* \
  sg13g2_ebufn* sg13g2_einvn* sg13g2_sighold sg13g2_mux4_1 sg13g2_sdf* sg13g2_slgcp_1 \
  sg13g2_xnor2_1

CTRL_ABC := strash; dc2; &get -n; &dch -f; &nf -R 1000; &put; topo

# Outputs leave straight from their cells with no port buffers. After the purge, insbuf
# separates ports that would share a net (bot and top_a), and it is also what puts the
# clock buffer's cell between the ports of its kept module.
CTRL_YOSYS := read_slang --keep-hierarchy $(CTRL_RTL);
CTRL_YOSYS += synth -top medsup_ctrl -flatten -nofsm;
CTRL_YOSYS += dfflibmap -liberty $(CTRL_LIB);
CTRL_YOSYS += abc -liberty $(CTRL_LIB) $(addprefix -dont_use ,$(CTRL_DONT_USE)) -script $(CTRL_DIR)/synth.abc;
CTRL_YOSYS += opt_clean;
CTRL_YOSYS += hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;
CTRL_YOSYS += opt_clean -purge;
CTRL_YOSYS += insbuf -buf sg13g2_buf_1 A X;
CTRL_YOSYS += setattr -mod -unset keep_hierarchy medsup_clock_buffer*;
CTRL_YOSYS += flatten -noscopeinfo;
CTRL_YOSYS += tee -o $(CTRL_DIR)/synth_stat.txt stat -liberty $(CTRL_LIB);
CTRL_YOSYS += write_verilog -noattr $(CTRL_DIR)/medsup_ctrl_synth.v;
CTRL_YOSYS += write_json $(CTRL_DIR)/medsup_ctrl_synth.json

.PHONY: ctrl logic
ctrl: $(CTRL_DIR)/medsup_ctrl_cosim.so $(CTRL_DIR)/medsup_ctrl_synth.v $(CTRL_DIR)/medsup_ctrl_cells.spice

# vlnggen names its library after the first .v file, so a .sv top comes out as .so
$(CTRL_DIR)/medsup_ctrl_cosim.so: rtl/medsup_ctrl_cosim.sv $(CTRL_RTL)
	rm -rf $(CTRL_DIR)/vlnggen && mkdir -p $(CTRL_DIR)/vlnggen
	cd $(CTRL_DIR)/vlnggen && ngspice -b vlnggen -- --top-module medsup_ctrl_cosim \
	  $(abspath $^) > vlnggen.log 2>&1
	test -f $(CTRL_DIR)/vlnggen/.so || { tail -20 $(CTRL_DIR)/vlnggen/vlnggen.log; exit 1; }
	mv $(CTRL_DIR)/vlnggen/.so $@

# abc hangs where TERM is unset or dumb and TMPDIR is long
$(CTRL_DIR)/medsup_ctrl_synth.v $(CTRL_DIR)/medsup_ctrl_synth.json &: $(CTRL_RTL) mk/ctrl.mk
	mkdir -p $(CTRL_DIR)
	printf '%s\n' '$(CTRL_ABC)' | tr ';' '\n' > $(CTRL_DIR)/synth.abc
	TERM=xterm TMPDIR=/tmp yosys -q -l $(CTRL_DIR)/synth.log -p '$(CTRL_YOSYS)'

$(CTRL_DIR)/medsup_ctrl_cells.spice: $(CTRL_DIR)/medsup_ctrl_synth.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(CTRL_KIT_SPICE) $@ > $(CTRL_DIR)/cells.txt

# controller bench around the real-number model, as signoff runs it
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py
