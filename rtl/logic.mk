# KRIQ control logic rules

LOGIC_BUILD := build/logic
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CTRL_PORTS := CLK RST_N EN CMP PD_N AZ QEN KICK READY OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0
CTRL_CLOCKS_MHZ := 10 50
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

.PHONY: logic ctrl-counts ctrl-counts-gate

logic: $(LOGIC_BUILD)/kriq_ctrl.v $(LOGIC_BUILD)/kriq_ctrl.spice

# The Yosys script reads the Liberty from here, because it cannot expand
# PDK_ROOT itself.
$(LOGIC_BUILD)/$(STDCELL_LIB): $(STDCELL)/lib/$(STDCELL_LIB)
	mkdir -p $(@D)
	ln -sf $< $@

$(LOGIC_BUILD)/kriq_ctrl.v: rtl/kriq_ctrl.sv rtl/kriq_ctrl.ys $(LOGIC_BUILD)/$(STDCELL_LIB)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -s rtl/kriq_ctrl.ys

$(LOGIC_BUILD)/kriq_ctrl.spice: $(LOGIC_BUILD)/kriq_ctrl.v rtl/ys2spice.py $(STDCELL_SPICE)
	$(PYTHON) rtl/ys2spice.py $< --lib $(STDCELL_SPICE) --ports "$(CTRL_PORTS)" \
		--source rtl/kriq_ctrl.sv -o $@

$(LOGIC_BUILD)/counts_tb.vvp: tests/ctrl/counts_tb.sv rtl/kriq_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^

ctrl-counts: $(LOGIC_BUILD)/counts_tb.vvp
	set -e; for mhz in $(CTRL_CLOCKS_MHZ); do $(VVP) -n $< +clk_mhz=$$mhz; done

# Icarus cannot compile the kit's specify blocks, so the gate-level run uses a
# copy of the cell models without them, with the delayed_* nets of the timing
# checks tied straight to the pins.
$(LOGIC_BUILD)/sg13g2_stdcell_zero_delay.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	mkdir -p $(@D)
	sed '/^\s*specify/,/^\s*endspecify/d; s/delayed_//g' $< > $@

$(LOGIC_BUILD)/counts_gate_tb.vvp: tests/ctrl/counts_tb.sv $(LOGIC_BUILD)/kriq_ctrl.v \
		$(LOGIC_BUILD)/sg13g2_stdcell_zero_delay.v $(STDCELL)/verilog/sg13g2_udp.v
	$(IVERILOG) -g2012 -Wno-timescale -DGATE_LEVEL -o $@ $^

ctrl-counts-gate: $(LOGIC_BUILD)/counts_gate_tb.vvp
	set -e; for mhz in $(CTRL_CLOCKS_MHZ); do $(VVP) -n $< +clk_mhz=$$mhz; done
