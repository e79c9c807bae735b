# KRIQ build, simulation and tests

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kriq.toml

include rtl/logic.mk

.PHONY: all sim test test-python signoff dac-curve clean

all: logic

# Whole macro at tt with its logic, figures and a plot of start-up and output
sim: logic
	$(SIGNOFF) sim $(CONFIG) system --corner tt
	$(PYTHON) benches/plot_system.py build/signoff/kriq.sim.system/spec/system/tt/system.txt build/plots/system_tt.png

# Own tests: measurement code, netlist generator, trim search, logic counts
test: logic test-python ctrl-counts

test-python:
	$(PYTHON) -m pytest -v tests

# Full sign-off, every bench at every corner
signoff: logic
	$(SIGNOFF) run $(CONFIG)

# Cutoff at all 16 codes at tt (the DAC's curve)
dac-curve:
	$(SIGNOFF) sim $(CONFIG) dac --corner tt

clean:
	rm -rf build
