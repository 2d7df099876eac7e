# Sibtel build and checks

PYTHON ?= python3
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPEC ?= build/signoff/sibtel/spec
CORNER ?= tt
SWEEPS ?= tt=build/sweep_source/tt/source_sweep.csv ss_hot=build/sweep_source/ss_hot/source_sweep.csv

.PHONY: all deps modulator test pytest layout layout-plot coupling plots signoff pending ron sweep-source source-plot gmid flow clean

all: modulator

# Install the Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Run the whole modulator at typical and print its density and power
modulator: deps layout
	signoff sim signoff/sibtel.toml modulator --corner tt

# Run the Python tests, draw the layout, then sign-off on every configuration
test: deps pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Draw the OTA, the integrator and the multiplexer into build/layout, every time,
# so a changed script is never skipped
layout:
	$(KLAYOUT_PYTHON) layout/ota.py
	$(KLAYOUT_PYTHON) layout/integrator.py
	$(KLAYOUT_PYTHON) layout/mux.py

# Redraw the layout pictures of the docs from the GDS
layout-plot: layout
	$(KLAYOUT_PYTHON) doc/plots/layout_picture.py ota integrator mux

# Sum the coupling onto VG and tp from the nets at VDD or VBP in held phi2, from the
# schematic psrr run's operating point and the extracted integrator (run outside CI).
# The run's rows are judged on the ota, which --schematic leaves out, so its exit status is not used.
coupling: deps layout
	signoff extract signoff/sibtel.toml integrator
	-signoff sim signoff/sibtel.toml psrr --corner ff_hot --schematic --out build/coupling -j 1
	$(PYTHON) scripts/coupling.py build/coupling/spec/psrr/ff_hot/psrr_nodes.raw

# Redraw the datasheet curves from the spec folder of a sibtel run
plots: deps
	$(PYTHON) doc/plots/datasheet.py $(SPEC)

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS); \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Sweep the input switch resistance at ss_cold (run outside CI)
ron:
	signoff sim signoff/sibtel.toml switch_ron --corner ss_cold

# Sweep the selected channel's source resistance at CORNER into build/sweep_source/CORNER (run outside CI)
sweep-source: deps layout
	$(PYTHON) scripts/sweep_source.py --corner $(CORNER)

# Redraw the source resistance curve from the sweep's tables at tt and ss_hot, or from the CORNER=TABLE pairs given as SWEEPS
source-plot: deps
	$(PYTHON) doc/plots/source_resistance.py $(SWEEPS)

# Redraw the gm/ID curves that sized the OTA
gmid: deps
	$(PYTHON) scripts/gmid.py

# Take the decimator through the stock OpenROAD flow into build/flow
flow:
	flow/run.sh

clean:
	rm -rf build
