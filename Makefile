# KRIQ build, simulation and tests

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kriq.toml

include rtl/logic.mk

.PHONY: all python-packages sim test test-python signoff dac-curve headroom blocks layout crossings offset-records trim linearity plots sim-gates clean

# Icarus build of the logic for d_cosim, which needs a timescale
logic: $(LOGIC_BUILD)/kriq_ctrl_cosim.vvp

$(LOGIC_BUILD)/kriq_ctrl_cosim.vvp: rtl/kriq_ctrl.sv
	mkdir -p $(@D)
	(printf '`timescale 1ns/1ps\n'; cat $<) > $(LOGIC_BUILD)/kriq_ctrl_cosim.sv
	$(IVERILOG) -g2012 -o $@ $(LOGIC_BUILD)/kriq_ctrl_cosim.sv

all: logic

# Python packages that the benches, plots and tests import
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Whole macro at tt with its logic, figures and a plot of start-up and output
sim: logic layout python-packages
	$(SIGNOFF) sim $(CONFIG) system --corner tt
	$(PYTHON) benches/plot_system.py build/signoff/kriq.sim.system/spec/system/tt/system.txt build/plots/system_tt.png

# Own tests: measurement code, netlist generator, trim search, logic counts and the block benches
test: logic test-python ctrl-counts blocks

test-python: logic python-packages
	$(PYTHON) -m pytest -v tests

# Drawn core, from the layout script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/kriq_core.gds

build/gds/kriq_core.gds: layout/kriq_core.py
	$(KLAYOUT_PYTHON) layout/kriq_core.py $@

# Full sign-off, every bench at every corner
signoff: logic layout python-packages
	$(SIGNOFF) run $(CONFIG)

# Cutoff at all 16 codes at tt (the DAC's curve), four codes at a time
dac-curve: logic layout python-packages
	$(SIGNOFF) sim $(CONFIG) dac --corner tt

# Transconductor headroom at codes 0 and 15, at every corner
headroom: logic layout python-packages
	$(SIGNOFF) sim $(CONFIG) headroom

# Shortest benches at the crossings of the ranges and at codes 0 and 15, outside CI
crossings: logic layout python-packages
	benches/crossings.sh

# Offset trim records: both lock polarities, a 50 MHz search and the code held across temperature, outside CI
offset-records: logic layout python-packages
	$(PYTHON) benches/records/offset_trim.py all

# Trim procedure on the model at every corner and on the extracted core at each
# process corner, outside CI; writes doc/trim.md
trim: logic layout python-packages
	$(PYTHON) benches/records/model_records.py trim

# HD2 and HD3 of the model over amplitude and frequency at every corner, with the
# hd3 bench's point beside it, outside CI; writes doc/linearity.md and doc/hd3_model.png
linearity: logic layout python-packages
	$(PYTHON) benches/records/model_records.py linearity
	$(PYTHON) doc/plots/plot_linearity.py build/records doc/hd3_model.png

# Whole macro with the logic as transistors, outside CI (hours a corner)
sim-gates: logic layout python-packages
	$(SIGNOFF) sim $(CONFIG) system --corner tt -D ctrl_netlist=build/logic/kriq_ctrl.spice

# Q-loop and correction-loop block benches at tt, plain ngspice decks with the kit's own
# start-up file, two at a time (about 6 minutes, most of it the offset trim's search).
# A deck that stops, fails a measure or misses a figure fails the target.
blocks:
	$(PYTHON) benches/blocks/run_blocks.py --jobs 2

clean:
	rm -rf build

# Logic bench around the model and the reset test, in Icarus with the model's parameters at tt
.PHONY: ctrl
ctrl: logic layout python-packages
	$(SIGNOFF) sim $(CONFIG) ctrl --corner tt

# Datasheet curves, one bench at one corner at a time. signoff sim clears a bench's runs
# before it starts, so each response corner is copied out before the next.
PLOT_RUNS := build/plots/runs
SIM_RUNS := build/signoff

plots: logic layout python-packages
	mkdir -p $(PLOT_RUNS)
	git describe --always --dirty > $(PLOT_RUNS)/revision.txt
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) response --corner $$corner || exit 1; \
		mkdir -p $(PLOT_RUNS)/response/$$corner; \
		cp $(SIM_RUNS)/kriq.sim.response/spec/response/$$corner/response.txt \
			$(SIM_RUNS)/kriq.sim.response/spec/response/$$corner/command.log $(PLOT_RUNS)/response/$$corner/ || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) dac --corner tt
	$(SIGNOFF) sim $(CONFIG) noise --corner tt
	$(SIGNOFF) sim $(CONFIG) system --corner tt
	$(PYTHON) doc/plots/plot_response.py $(PLOT_RUNS)/response doc/response.png
	$(PYTHON) doc/plots/plot_dac.py $(SIM_RUNS)/kriq.sim.dac/spec/dac/tt_temp_27_vdd_1.2 doc/dac_tt.png
	$(PYTHON) doc/plots/plot_noise.py $(SIM_RUNS)/kriq.sim.noise/spec/noise/tt doc/noise_tt.png
	$(PYTHON) doc/plots/plot_startup.py $(SIM_RUNS)/kriq.sim.system/spec/system/tt doc/startup_tt.png

# Logic through the stock OpenROAD flow, timed at the slow and fast corners
.PHONY: flow
flow:
	flow/run.sh

# Supply current of the gate-level logic at 20 MHz, tt, outside CI (about 35 minutes; results in doc/logic.md)
.PHONY: logic-power
logic-power: logic
	mkdir -p build/logic_power
	cd benches && SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
		ngspice -b logic_power.sp > ../build/logic_power/logic_power.log 2>&1; \
		status=$$?; grep '^logic_power:' ../build/logic_power/logic_power.log; exit $$status

# Step settling against time after EN, the steps bench at tt, ss_cold and ff_hot one after
# another, outside CI (about 40 minutes); writes doc/steps.md and doc/step_tt.png
STEP_RUNS := build/records/steps

.PHONY: steps
steps: logic layout python-packages
	$(PYTHON) benches/records/steps_record.py run $(STEP_RUNS)
	$(PYTHON) benches/records/steps_record.py write $(STEP_RUNS) doc/steps.md
	$(PYTHON) doc/plots/plot_step.py $(STEP_RUNS)/tt/spec/steps/tt doc/step_tt.png
