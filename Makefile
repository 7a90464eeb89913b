PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff lock

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# LOCK TRANSIENT AT TT
lock:
	$(PYTHON) benches/loop.py
	$(PYTHON) benches/plot_lock.py build/loop/tt doc/lock_tt.png
