# Hybrid PLL

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build

.PHONY: all venv loop plot test unit sign gate rtl signoff clean

all: plot

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Typical corner's closed loop and its plot
loop: venv
	signoff sim signoff/pll.toml loop --corner tt --out $(BUILD)/loop-tt

plot: loop
	$(PYTHON) scripts/plot_lock.py $(BUILD)/loop-tt/spec/loop/tt doc/lock_transient_tt.png

# Tests
test: unit rtl gate signoff

unit: venv
	$(PYTHON) -m pytest -q tests

# Logic testbenches, lint, synthesis check and the reset test
rtl: venv
	bash scripts/run_rtl_tests.sh $(BUILD)/rtl
	$(PYTHON) scripts/reset_bench.py --out $(BUILD)/reset

gate: venv
	$(PYTHON) scripts/outbuf_gate.py

# Ten cycles from lock with +20 ps and -20 ps steps, about 20 minutes of CPU; recorded in the loop bench note
sign: venv
	$(PYTHON) scripts/check_sign.py --out $(BUILD)/sign-tt

signoff: venv
	signoff run signoff/pll.toml

clean:
	rm -rf $(BUILD)
