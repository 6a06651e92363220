CONFIG  := signoff/kowhai.toml
CORNER  ?= tt
CHANNEL := filter_ac channel_tran filter_thd power
BENCHES := $(CHANNEL) filter_noise opamp_loop channel_loop opamp_step opamp_bias input_gm zener_loop offset sar_kick powerup_late_bias powerup_slow_supply
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS     := build/layout/kowhai_core.gds
EXTRACTED := build/extracted/kowhai_core.spice
VENV    := build/venv

.PHONY: all channel corners crossings test unit signoff pending layout extract wiring budgets clean

all: channel

# LAYOUT
layout:
	$(KLAYOUT_PYTHON) layout/core.py $(GDS)

# EXTRACTION
extract: layout
	signoff extract signoff/core.toml kowhai_core

# The input stage's benches take their wiring from this committed list; run after a layout change.
wiring: extract
	$(PYTHON) scripts/input_wiring.py $(EXTRACTED) --output benches/input_wiring.spice

budgets: extract
	$(PYTHON) scripts/net_budget.py $(EXTRACTED)

# CHANNEL AT ONE CORNER
channel: layout
	@for bench in $(CHANNEL); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# EVERY BENCH AT EVERY CORNER
corners: layout
	@for corner in tt slow fast; do \
		for bench in $(BENCHES); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

# CROSSINGS OF THE RANGES
# Fast transistors at the lowest supply, and slow transistors and high passives when hot.
# Every bench runs, and the target fails at the end if any row was missed.
crossings: layout
	@status=0; \
	for cross in "fast vdd=1.7" "slow temp=85"; do \
		set -- $$cross; \
		for bench in $(BENCHES); do \
			signoff sim $(CONFIG) $$bench --corner $$1 --at $$2 || status=1; \
		done; \
	done; \
	exit $$status

# TESTS
$(VENV)/ok:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest
	touch $@

unit: $(VENV)/ok
	$(VENV)/bin/python -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: pending layout budgets
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

test: signoff unit

clean:
	rm -rf build
