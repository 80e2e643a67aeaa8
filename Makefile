PYTHON ?= python3
CONFIG ?= signoff/serlin.toml
CORNER ?= tt
BENCHES = gain linearity band noise offset atp power hd3 chain stability windup \
	converter_gap adc_switch offset_range test_mux_open stage_gain bias_currents input_corner \
	offset_settle generator_law divider_ratio generator_divider stage_tails

.PHONY: setup test signoff plots $(BENCHES)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# One bench at one corner, e.g. make chain CORNER=ss_cold
$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Figures for the documents, from the last whole run
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot_gain_law.py build/signoff/serlin/spec "$(LABEL)" doc/gain_law.png
