# Hybrid PLL

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build

.PHONY: all venv loop plot test unit sign gate rtl signoff crossings wire-figures loop-crossings cold-fits cold-sweep datasheet clean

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

# Sign-off, then the CPU of every run it made
signoff: venv
	signoff run signoff/pll.toml
	$(PYTHON) scripts/ci_cpu.py $(BUILD)/signoff/pll

# Outside CI: each block's shortest bench at the crossings of the specification's ranges, both wire loads
JOBS ?= 6
crossings: venv
	$(PYTHON) scripts/crossings.py --set crossings --jobs $(JOBS)

# Outside CI: the same benches at tt with wire 1 and 2, for the wire-load figures of the block notes
wire-figures: venv
	$(PYTHON) scripts/crossings.py --set wire --jobs $(JOBS)

# Outside CI: the whole transistor loop at the two worst crossings of the block runs, both wire loads
# (loop bench note); four runs of about 25 minutes of CPU each, one core each
LOOP_CROSSINGS ?= ss_fast_rc ff_hot_low
LOOP_WIRES ?= 1 2
loop-crossings: venv
	for corner in $(LOOP_CROSSINGS); do for wire in $(LOOP_WIRES); do \
	  signoff sim benches/crossings.toml loop --corner $$corner --at wire=$$wire \
	    --out $(BUILD)/loop-crossings/$$corner-wire$$wire > $(BUILD)/loop-crossings-$$corner-wire$$wire.log 2>&1 & \
	done; done; wait; grep -H "locked\|settle_ns\|spur_dbc\|cpu_s" $(BUILD)/loop-crossings/*/spec/loop/*/command.log

# Outside CI: model fits at tt, ss and ff with both wire loads, then cold starts at every N from
# COLD_PHASES divider phases on each fit (model note); about 12 CPU minutes a fit for the sweep
COLD_CORNERS ?= tt ss ff
COLD_PHASES ?= 32
COLD_JOBS ?= 3
COLD_DIR := $(BUILD)/cold-fits
COLD_FITS ?= tt_committed=tb/cocotb/model_fit_tt.json \
  $(foreach corner,$(COLD_CORNERS),$(corner)=$(COLD_DIR)/$(corner)/spec/model/$(corner)/parameters.json \
  $(corner)_wire_2=$(COLD_DIR)/$(corner)/spec/model/$(corner)_wire_2/parameters.json)
cold-fits: venv
	mkdir -p $(COLD_DIR)
	for corner in $(COLD_CORNERS); do \
	  signoff sim signoff/pll.toml model --corner $$corner -j 1 --out $(COLD_DIR)/$$corner > $(COLD_DIR)/$$corner.log 2>&1 & \
	done; wait; grep -H "cold_start_us\|cpu_s" $(COLD_DIR)/*/spec/model/*/command.log

cold-sweep: venv
	$(PYTHON) scripts/cold_sweep.py $(foreach fit,$(COLD_FITS),--fit $(fit)) --phases $(COLD_PHASES) \
	  --jobs $(COLD_JOBS) --out $(BUILD)/cold-sweep

# Datasheet's margin table and tuning curves from one signoff run: make datasheet RUN=build/signoff/pll LABEL="..."
RUN ?= $(BUILD)/signoff/pll
datasheet: venv
	$(PYTHON) scripts/margin_table.py $(RUN) --label "$(LABEL)" --into doc/datasheet.md
	$(PYTHON) scripts/plot_tuning.py $(RUN) doc/tuning_curves.png --label "osc bench of $(LABEL)"

clean:
	rm -rf $(BUILD)
