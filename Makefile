CONFIG  := signoff/kowhai.toml
CORNER  ?= tt
CHANNEL := filter_ac channel_tran filter_thd power
BENCHES := $(CHANNEL) filter_noise opamp_loop channel_loop opamp_step opamp_bias input_gm zener_loop offset sar_kick powerup_late_bias powerup_slow_supply filter_thd_narrow mode_change rc_switches
CROSSINGS := slow_hot fast_cold fast_low slow_rclow fast_rchigh
CROSS_CONFIG := sweeps/crossings.toml
CROSS_OUT := build/crossings
MISMATCH := filter_thd opamp_loop opamp_step power $(if $(wildcard benches/channel_loop.spice),channel_loop)
MISMATCH_CONFIG := sweeps/mismatch.toml
MISMATCH_OUT := build/mismatch
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT_DIR := build/layout
GDS     := $(LAYOUT_DIR)/kowhai_core.gds
EXTRACTED := build/extracted/kowhai_core.spice
VENV    := build/venv
MODEL_BUILD := build/model
VERILATOR ?= verilator
DATASHEET := build/datasheet

.PHONY: all channel corners crossings $(CROSSING_RUNS) mismatch test unit signoff pending layout layout-plot extract wiring wiring-check budgets model-lint model-test datasheet clean

all: channel

# LAYOUT
layout:
	$(KLAYOUT_PYTHON) layout/core.py $(GDS)
	$(KLAYOUT_PYTHON) layout/bias.py $(LAYOUT_DIR)/kowhai_bias.gds
	$(KLAYOUT_PYTHON) layout/rc.py $(LAYOUT_DIR)/kowhai_rc.gds
	$(KLAYOUT_PYTHON) layout/channel.py $(LAYOUT_DIR)/kowhai_channel.gds

# The committed pictures of the drawn core and of the assembled channel
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/render.py $(GDS) doc/plots/core_layout.png
	$(KLAYOUT_PYTHON) layout/render.py $(LAYOUT_DIR)/kowhai_channel.gds doc/plots/channel_layout.png 800 760

# EXTRACTION
extract: layout
	signoff extract signoff/core.toml kowhai_core
	signoff extract signoff/rc.toml kowhai_rc

# The input stage's benches take their wiring from this committed list; run after a layout change.
wiring: extract
	$(PYTHON) scripts/input_wiring.py $(EXTRACTED) --output benches/input_wiring.spice

# The committed list must still be the one that the current drawing gives.
wiring-check: extract
	$(PYTHON) scripts/input_wiring.py $(EXTRACTED) --output build/input_wiring.spice
	@diff -q benches/input_wiring.spice build/input_wiring.spice >/dev/null || \
		{ echo "benches/input_wiring.spice is not the wiring of the current layout; run make wiring"; exit 1; }

budgets: extract
	$(PYTHON) scripts/net_budget.py $(EXTRACTED)
	$(PYTHON) scripts/net_budget.py build/extracted/kowhai_rc.spice --cell kowhai_rc

# CHANNEL AT ONE CORNER
channel: layout
	@for bench in $(CHANNEL); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# EVERY BENCH AT EVERY CORNER
corners: layout
	@for corner in tt slow fast; do \
		for bench in $(BENCHES) model_check; do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

# CROSSINGS OF THE RANGES
# A failed sim only marks the run, so that every bench is seen at every crossing before the
# target fails. Stretch misses leave the exit status at zero. The crossings are independent,
# so `make -j 5 crossings` runs them side by side, one core each.
CROSSING_RUNS := $(addprefix crossing-,$(CROSSINGS))

crossings: $(CROSSING_RUNS)
	@echo; echo "Rows missed at the crossings:"; \
	for corner in $(CROSSINGS); do \
		for bench in $(BENCHES); do \
			grep -h '^row .*, missed' $(CROSS_OUT)/$$corner.$$bench.log; \
		done; \
	done; \
	if cat $(CROSS_OUT)/*.failed >/dev/null 2>&1; then \
		echo "Binding row missed or bench failed:"; cat $(CROSS_OUT)/*.failed; exit 1; \
	fi

$(CROSSING_RUNS): crossing-%: layout
	@mkdir -p $(CROSS_OUT); rm -rf $(CROSS_OUT)/$*.*; \
	for bench in $(BENCHES); do \
		log=$(CROSS_OUT)/$*.$$bench.log; \
		signoff sim -j 1 --out $(CROSS_OUT)/$*.$$bench --corner $* \
			$(CROSS_CONFIG) $$bench >$$log 2>&1 || echo "$$bench at $*" >>$(CROSS_OUT)/$*.failed; \
		cat $$log; \
	done

# MISMATCH
# Thirty samples of each bench at slow, then 300 offset samples at each corner.
# channel_loop joins once its deck exists, and must then have sample rows of its own.
mismatch: layout
	@rm -rf $(MISMATCH_OUT); mkdir -p $(MISMATCH_OUT); \
	for bench in $(MISMATCH); do \
		log=$(MISMATCH_OUT)/slow.$$bench.log; \
		signoff sim -j 2 --out $(MISMATCH_OUT)/slow.$$bench --corner slow \
			$(MISMATCH_CONFIG) $$bench >$$log 2>&1 || echo "$$bench at slow" >>$(MISMATCH_OUT)/failed; \
		cat $$log; \
	done; \
	for corner in tt slow fast; do \
		log=$(MISMATCH_OUT)/$$corner.offset.log; \
		signoff sim -j 2 --out $(MISMATCH_OUT)/$$corner.offset --corner $$corner --samples 300 \
			$(MISMATCH_CONFIG) offset >$$log 2>&1 || echo "offset at $$corner" >>$(MISMATCH_OUT)/failed; \
		cat $$log; \
	done; \
	case "$(MISMATCH)" in *channel_loop*) \
		grep -q '"channel_loop\.' $(MISMATCH_CONFIG) || \
			echo "channel_loop has no sample rows in $(MISMATCH_CONFIG)" >>$(MISMATCH_OUT)/failed;; \
	esac; \
	echo; echo "Rows missed on mismatch samples:"; \
	grep -h '^row .*, missed' $(MISMATCH_OUT)/*.log; \
	if [ -s $(MISMATCH_OUT)/failed ]; then \
		echo "Binding row missed or bench failed:"; cat $(MISMATCH_OUT)/failed; exit 1; \
	fi

# MODEL
# The model bench needs a parameter header; tests/cases/model holds a small one for lint.
model-lint:
	$(VERILATOR) --lint-only -Wall model/kowhai_channel.sv
	$(VERILATOR) --lint-only -Wall --top-module tb_kowhai_channel model/kowhai_channel.sv tests/model/tb_kowhai_channel.sv
	$(VERILATOR) --lint-only -Wall -Itests/cases/model --top-module kowhai_channel_run model/kowhai_channel.sv model/kowhai_channel_run.sv

model-test: model-lint
	@mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --binary --timing -Wall --build-jobs 1 --Mdir $(MODEL_BUILD)/unit -o tb_kowhai_channel \
		--top-module tb_kowhai_channel model/kowhai_channel.sv tests/model/tb_kowhai_channel.sv >$(MODEL_BUILD)/unit.log 2>&1 || \
		{ cat $(MODEL_BUILD)/unit.log; exit 1; }
	$(MODEL_BUILD)/unit/tb_kowhai_channel

# DATASHEET
# Each bench once at each corner that the curves need, then the plots into doc/plots.
datasheet: layout-plot $(VENV)/ok
	@rm -rf $(DATASHEET); mkdir -p $(DATASHEET)
	@for corner in tt slow fast; do \
		for bench in filter_ac input_gm model_check; do \
			signoff sim -j 1 --out $(DATASHEET)/$$bench.$$corner --corner $$corner $(CONFIG) $$bench || exit 1; \
		done; \
	done
	signoff sim -j 1 --out $(DATASHEET)/opamp_step.tt --corner tt $(CONFIG) opamp_step
	signoff sim -j 1 --out $(DATASHEET)/filter_thd.tt --corner tt --at vdd=1.7 $(CONFIG) filter_thd
	$(VENV)/bin/python scripts/datasheet_plots.py --out doc/plots \
		$(foreach corner,tt slow fast,--response $(corner) \
			$(DATASHEET)/filter_ac.$(corner)/spec/filter_ac/$(corner)/ac_record.txt \
			$(DATASHEET)/model_check.$(corner)/spec/model_check/$(corner)/model_response.txt \
			--narrow-response $(corner) \
			$(DATASHEET)/filter_ac.$(corner)/spec/filter_ac/$(corner)_narrow_1/ac_record.txt \
			$(DATASHEET)/model_check.$(corner)/spec/model_check/$(corner)/model_response_narrow.txt \
			--gm $(corner) $(DATASHEET)/input_gm.$(corner)/spec/input_gm/$(corner)/gm_record.txt) \
		--step $(DATASHEET)/opamp_step.tt/spec/opamp_step/tt/step_record.txt \
		--spectrum $(DATASHEET)/filter_thd.tt/spec/filter_thd/tt_vdd_1.7/thd_record.txt \
			$(DATASHEET)/model_check.tt/spec/model_check/tt/model/long_record.txt

# TESTS
$(VENV)/ok:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest matplotlib
	touch $@

# The drawn MIM unit's figures are printed first; the whole suite runs last for its summary line.
unit: model-test $(VENV)/ok
	$(VENV)/bin/python -m pytest -q -s tests/test_mim_unit.py -k drawn_unit
	$(VENV)/bin/python -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: pending layout wiring-check budgets
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

test: signoff unit

clean:
	rm -rf build
