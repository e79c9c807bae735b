# KRIQ control logic rules

LOGIC_BUILD := build/logic
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CTRL_CLOCKS_MHZ := 10 50
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: logic ctrl-counts ctrl-counts-gate

logic: $(LOGIC_BUILD)/kriq_ctrl.v $(LOGIC_BUILD)/kriq_ctrl.spice

# The Yosys script reads the Liberty from here, because it cannot expand
# PDK_ROOT itself.
$(LOGIC_BUILD)/$(STDCELL_LIB): $(STDCELL)/lib/$(STDCELL_LIB)
	mkdir -p $(@D)
	ln -sf $< $@

# Pin order of the kit's subcircuits, one module a cell, for write_spice
$(LOGIC_BUILD)/sg13g2_stdcell_pins.v: $(STDCELL_SPICE)
	mkdir -p $(@D)
	awk 'tolower($$1) == ".subckt" { printf "module %s(", $$2; \
		for (i = 3; i <= NF; i++) printf "%s %s%s", ($$i ~ /^(VDD|VSS)$$/ ? "input" : "inout"), $$i, (i < NF ? ", " : ""); \
		print "); endmodule" }' $< > $@

# The script writes the mapped Verilog and kriq_ctrl_cells.spice in one run.
$(LOGIC_BUILD)/kriq_ctrl.v: rtl/kriq_ctrl.sv rtl/kriq_ctrl.ys $(LOGIC_BUILD)/$(STDCELL_LIB) \
		$(LOGIC_BUILD)/sg13g2_stdcell_pins.v
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -s rtl/kriq_ctrl.ys

# Every internal net of the logic gets an estimated wire load of 2 fF, as
# every schematic does until it is drawn. A jumper source or an open pin from
# write_spice stops the build.
$(LOGIC_BUILD)/kriq_ctrl.spice: $(LOGIC_BUILD)/kriq_ctrl.v
	awk '/^V|_NC/ { print "kriq_ctrl_cells.spice: " $$0 > "/dev/stderr"; exit 1 } \
		/^\.SUBCKT kriq_ctrl_cells / { inside = 1; for (i = 3; i <= NF; i++) port[$$i] } \
		inside && /^X/ { for (i = 2; i < NF; i++) if (!($$i in port) && !($$i in seen)) { seen[$$i]; net[++count] = $$i } } \
		inside && /^\.ENDS/ { for (i = 1; i <= count; i++) print "Cwire" i, net[i], "VSS 2f"; inside = 0 } \
		{ print }' $(LOGIC_BUILD)/kriq_ctrl_cells.spice > $@.tmp
	mv $@.tmp $@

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
