SHELL := /bin/bash
# rufwakevco: `make` builds the gm/ID tables and the coil and runs signoff on every
# configuration; `make test` does the same and runs the project's own tests (CI's command).
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK := ihp-sg13g2

.PHONY: all setup gmid coil sizer-bench signoff pytest pending test clean startup-reltol pushing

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

# Recorded runs, too long for CI; their results go into docs/review.md with the run's date.
# Design review R4: the start-up bench at tt at reltol 1e-4 (sign-off) and 1e-6.
startup-reltol:
	mkdir -p build/records
	set -o pipefail; for r in 1e-4 1e-6; do \
	  signoff sim signoff/rufwakevco.toml startup --corner tt --samples 0 -D reltol=$$r \
	    --out build/records/reltol-$$r > build/records/startup-reltol-$$r.log 2>&1 || exit 1; \
	  grep -h "^t_settle_ns = " build/records/reltol-$$r/spec/startup/tt/post.log \
	    | sed "s/^/reltol $$r: /" || { echo "reltol $$r: no t_settle_ns"; exit 1; }; \
	done | tee build/records/startup-reltol.txt

# Design review R7: frequency pushing, the tune bench at tt at 1.08, 1.2 and 1.32 V.
pushing:
	mkdir -p build/records
	signoff sim signoff/rufwakevco.toml tune --corner tt --at vdd=1.08,1.2,1.32 \
	  --out build/records/pushing > build/records/pushing.log 2>&1
	set -o pipefail; $(PYTHON) benches/measure/pushing.py build/records/pushing/spec/tune | tee build/records/pushing.txt
