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
