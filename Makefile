PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)

.PHONY: check test lint signoff lock

check: lint test signoff

test:
	$(PYTHON) -m pytest -q tests

# RTL LINT
# Verilator's -Wall must stay clean, and Icarus must elaborate the same sources.
lint:
	verilator --lint-only -Wall --top-module pesclk_ctrl $(RTL)
	mkdir -p build/lint
	iverilog -g2012 -s pesclk_ctrl -o build/lint/pesclk_ctrl.vvp $(RTL)

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# LOCK TRANSIENT AT TT
lock:
	$(PYTHON) benches/loop.py
	$(PYTHON) benches/plot_lock.py build/loop/tt doc/lock_tt.png

.PHONY: margins crossings

# MARGIN TABLE
# The schematic view is a whole sign-off run again with single wire loads. It may end
# OPEN, while FAIL, ERROR or a crash fails the target once the table has been tried.
margins:
	@status=0; table=0; \
	signoff run signoff/pesclk.toml -D cwire_rr=0.15f --out build/margins/schematic || status=$$?; \
	$(PYTHON) benches/margins.py || table=$$?; \
	if [ $$status -ne 0 ]; then \
		echo "margins: signoff run of the schematic view exited $$status, see build/margins/schematic" >&2; \
		exit $$status; \
	fi; \
	exit $$table

# CROSSINGS, OUTSIDE CI
crossings:
	$(PYTHON) benches/crossings.py

.PHONY: flow

# CONTROLLER THROUGH THE STOCK FLOW
# The plot needs the klayout module, which the kit's own Python carries.
flow:
	bash flow/run.sh build/flow
	$(PYTHON_EXE) benches/plot_layout.py build/flow doc/layout_ctrl.png

.PHONY: noise

# PHASE NOISE AT TT
# The noise bench runs the same budget at every corner; this runs it at tt outside signoff and draws it.
noise:
	$(PYTHON) benches/noise.py
	$(PYTHON) benches/plot_noise.py build/noise/tt/phase_noise.csv --run "make noise, benches/noise.py at tt"
