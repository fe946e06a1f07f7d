# Control logic netlist

PYTHON ?= python3
YOSYS ?= yosys
RTL_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: rtl
rtl: build/rtl/mausel_ctrl.sp

build/rtl/mausel_ctrl.json: rtl/mausel_ctrl.sv rtl/synth.tcl \
		$(RTL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(RTL_STDCELL)/spice/sg13g2_stdcell.spice
	@mkdir -p $(@D)
	$(YOSYS) -q -l build/rtl/yosys.log -c rtl/synth.tcl

build/rtl/mausel_ctrl.sp: build/rtl/mausel_ctrl.json rtl/spice_netlist.py \
		$(RTL_STDCELL)/spice/sg13g2_stdcell.spice | venv
	$(PYTHON) rtl/spice_netlist.py $< -o $@ --kit $(RTL_STDCELL)/spice/sg13g2_stdcell.spice
