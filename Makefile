PYTHON ?= python3
CONFIG ?= signoff/serlin.toml
CORNER ?= tt
BENCHES = gain linearity band noise offset atp power hd3 chain stability windup \
	converter_gap adc_switch offset_range test_mux_open stage_gain bias_currents input_corner \
	offset_settle generator_law divider_ratio generator_divider stage_tails

.PHONY: setup test signoff plots layout $(BENCHES)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

# Control-core layouts from their scripts
LAYOUTS = build/gds/generator.gds build/gds/divider.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# One bench at one corner, e.g. make chain CORNER=ss_cold
$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Figures for the documents, from the last whole run
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot_gain_law.py build/signoff/serlin/spec "$(LABEL)" doc/gain_law.png
