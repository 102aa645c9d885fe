VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv sizing sequencer stimulus pytest signoff test transmit layout layout-picture clean

all: sequencer

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest gdstk

venv: $(PYTHON)

sizing: $(PYTHON)
	$(PYTHON) sizing/gmid.py --out build/sizing

build/sequencer/sequencer.vvp: rtl/sequencer.sv rtl/build.sh
	bash rtl/build.sh

build/sequencer/sequencer_cells.sp: rtl/sequencer.sv rtl/synth.sh rtl/synth.tcl rtl/cells_to_spice.py | $(PYTHON)
	bash rtl/synth.sh

sequencer: build/sequencer/sequencer.vvp build/sequencer/sequencer_cells.sp

stimulus: $(PYTHON)
	$(PYTHON) benches/stimulus.py --out tests/cases/burst_2mhz.inc

layout: $(PYTHON)
	$(PYTHON) layout/sievra_core.py --out build/gds/sievra_core.gds

layout-picture: layout
	$(PYTHON) layout/plot_layout.py build/gds/sievra_core.gds doc/sievra_core_layout.png

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout $(PYTHON)
	signoff run signoff/core.toml
	signoff run signoff/sievra.toml

test: pytest signoff

# the run also judges its rows, so a missed row does not stop the plot;
# the old run folder goes first so that a failed run cannot be plotted
transmit: sequencer layout $(PYTHON)
	rm -rf build/signoff/sievra.sim.transmit
	-signoff sim signoff/sievra.toml transmit --corner tt --at rload=1000 --at cload=20p
	$(PYTHON) benches/plot_transmit.py build/signoff/sievra.sim.transmit/spec/transmit doc/transmit_tt.png

clean:
	rm -rf build
