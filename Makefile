PYTHON ?= python3
CONFIG ?= signoff/serlin.toml
CORNER ?= tt
BENCHES = gain linearity band noise offset atp power hd3 chain stability windup \
	converter_gap adc_switch offset_range test_mux_open stage_gain bias_currents input_corner \
	offset_settle generator_law divider_ratio generator_divider stage_tails control_startup

.PHONY: setup test signoff plots layout crossings $(BENCHES)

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

# Each block's shortest bench and the whole-chain rows at the crossings of the specification's
# ranges, outside CI: slow and cold at 1.32 V, fast and hot at 1.08 V, passives against transistors
CROSSINGS = ss_cold_hv,ff_hot_lv,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs
CROSSING_BENCHES = bias_currents generator_law divider_ratio generator_divider converter_gap converter_amplifier \
	stage_gain offset_range test_mux_open input_corner adc_switch control_startup gain atp band noise

crossings: setup layout
	mkdir -p build/crossings
	failed=""; for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
			--out build/crossings/runs/$$bench > build/crossings/$$bench.txt 2>&1 || failed="$$failed $$bench"; \
		cat build/crossings/$$bench.txt; \
	done; \
	$(PYTHON) doc/crossings_table.py build/crossings doc/crossings.rst || exit 1; \
	if [ -n "$$failed" ]; then echo "error: signoff sim exited non-zero for:$$failed" >&2; exit 1; fi
