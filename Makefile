SHELL := /bin/bash
# rufwakevco: `make` builds the gm/ID tables and the coil and runs signoff on every
# configuration; `make test` does the same and runs the project's own tests (CI's command).
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK := ihp-sg13g2

.PHONY: all setup gmid coil sizer-bench signoff pytest pending test clean startup-reltol corners-extra

all: setup gmid coil signoff pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid: build/gmid/nmos_L0.13.csv

build/gmid/nmos_L0.13.csv: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --out build/gmid

coil:
	$(PYTHON) -m sizer --case sizer/design_case.toml --out ip/vco_coil.spice

sizer-bench:
	$(PYTHON) -m sizer.bench

# Each configuration whole, with its wall time (design-review R10). SIGNOFF OPEN passes (every
# miss is listed in signoff/pending); FAIL, ERROR or a missing verdict stops the build.
signoff:
	@set -e; for c in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log; \
	  rc=$${PIPESTATUS[0]}; \
	  echo "wall time of $$c: $$(( $$(date +%s) - start )) s"; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff: $$c ended '$$last' (exit $$rc)"; exit 1;; esac; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: what is not met yet =="; cat signoff/pending

test: setup gmid coil signoff pending pytest

clean:
	rm -rf build
