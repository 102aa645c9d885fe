VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv sizing sequencer stimulus pytest signoff test transmit layout layout-rules layout-picture flow mismatch crossings model-sweeps response-picture loop-views inverted clean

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

# kit rules that the kit's KLayout deck leaves out (hvi against diffusion and taps)
layout-rules: layout
	$(PYTHON) -m measure.layout_rules build/gds/sievra_core.gds --report build/layout_rules/sievra_core.lyrdb

layout-picture: layout
	$(PYTHON) layout/plot_layout.py build/gds/sievra_core.gds doc/sievra_core_layout.png

flow: $(PYTHON)
	bash flow/run.sh
	$(PYTHON) -m measure.flow build/flow

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout $(PYTHON)
	signoff run signoff/core.toml
	signoff run signoff/sievra.toml

test: pytest layout-rules signoff

# the run also judges its rows, so a missed row does not stop the plot;
# the old run folder goes first so that a failed run cannot be plotted
transmit: sequencer layout $(PYTHON)
	rm -rf build/signoff/sievra.sim.transmit
	-signoff sim signoff/sievra.toml transmit --corner tt --at rload=1000 --at cload=20p --samples 0
	$(PYTHON) benches/plot_transmit.py build/signoff/sievra.sim.transmit/spec/transmit doc/transmit_tt.png \
		"transmit bench, tt, 1 kohm and 20 pF, core as extracted (make transmit)"

# the datasheet's response plot; the sign-off's sweeps stop just past -3 dB, so the
# plot has its own, with every step at every corner and load
response-picture: layout $(PYTHON)
	rm -rf build/response
	-signoff sim signoff/sievra.toml bandwidth --at sweep_past_db=1000 -j $(JOBS) --out build/response
	$(PYTHON) benches/plot_response.py build/response/spec/bandwidth doc/response.png \
		"2 Vpp closed-loop response, extracted core, make response-picture (bandwidth bench)"

# records outside CI; a missed row makes signoff exit 1, and the scripts
# then refuse any run that left no figures
SAMPLES ?= 300
JOBS ?= 2
MISMATCH_CSV ?= doc/mismatch.csv
CROSSINGS_CSV ?= doc/crossings.csv
LOOP_VIEWS_CSV ?= doc/loop_views.csv
INVERTED_CSV ?= doc/inverted.csv
ONLY ?=

# the hold at 4.5 sigma is judged at both loads, where the offset and the release differ
mismatch: sequencer layout $(PYTHON)
	rm -rf build/mismatch
	-signoff sim signoff/sievra.toml transmit --corner tt,ff_hot --at rload=1000 --at cload=20p \
		--samples $(SAMPLES) -j $(JOBS) --out build/mismatch/1000_20p
	-signoff sim signoff/sievra.toml transmit --corner tt,ff_hot --at rload=1500 --at cload=10p \
		--samples $(SAMPLES) -j $(JOBS) --out build/mismatch/1500_10p
	$(PYTHON) benches/mismatch.py build/mismatch/1000_20p/spec build/mismatch/1500_10p/spec \
		--samples $(SAMPLES) --out $(MISMATCH_CSV)

crossings: sequencer layout $(PYTHON)
	$(PYTHON) benches/crossings.py --jobs $(JOBS) --out $(CROSSINGS_CSV) $(if $(ONLY),--only $(ONLY))

# the loop bench on the core's schematic and on its extracted layout, every corner and load
loop-views: sequencer layout $(PYTHON)
	rm -rf build/loop-views
	-signoff sim signoff/sievra.toml loop --schematic -j $(JOBS) --out build/loop-views/schematic
	-signoff sim signoff/sievra.toml loop -j $(JOBS) --out build/loop-views/extracted
	$(PYTHON) benches/loop_views.py build/loop-views/schematic build/loop-views/extracted --out $(LOOP_VIEWS_CSV)

# the inverted-burst bench at every corner on all four loads, where CI runs two
inverted: sequencer layout $(PYTHON)
	rm -rf build/inverted
	-signoff sim signoff/sievra.toml inverted --at rload=500,1500 --at cload=10p,30p -j $(JOBS) --out build/inverted
	$(PYTHON) benches/inverted_record.py build/inverted --out $(INVERTED_CSV)

# the model bench at tt, then the model's sweeps from its fitted card
model-sweeps: sequencer layout $(PYTHON)
	rm -rf build/model-run build/model_sweeps
	signoff sim signoff/sievra.toml model --corner tt --out build/model-run
	$(PYTHON) benches/model_sweeps.py build/model-run/spec/model/tt --jobs $(JOBS)

clean:
	rm -rf build
