PYTHON := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all tt test pytest signoff sweep plots clean

all:
	@echo "netlists are hand-written SPICE and need no build; the model and layout are not built yet"

# main benches at the typical corner
tt:
	for bench in sp noise startup function twotone; do \
	    signoff sim signoff/noar.toml $$bench --corner tt --samples 0 || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/noar.toml
	@echo "signoff/pending:"
	@cat signoff/pending

test: all signoff pytest

# noise figure and input match against C1 and LS
sweep:
	$(PYTHON) doc/sweeps/c1_ls_sweep.py

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
