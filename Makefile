CONFIG  := signoff/kowhai.toml
CORNER  ?= tt
CHANNEL := filter_ac channel_tran filter_thd power
BENCHES := $(CHANNEL) filter_noise opamp_loop opamp_step input_gm zener_loop offset sar_kick
PYTHON  ?= python3
VENV    := build/venv

.PHONY: all channel corners test unit signoff pending clean

all: channel

# CHANNEL AT ONE CORNER
channel:
	@for bench in $(CHANNEL); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# EVERY BENCH AT EVERY CORNER
corners:
	@for corner in tt slow fast; do \
		for bench in $(BENCHES); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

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

signoff: pending
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

test: signoff unit

clean:
	rm -rf build
