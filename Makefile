SHELL := /bin/bash
# ==============================================================================
# Makefile                   rufwakevco: build, sign-off, tests
# ==============================================================================
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK := ihp-sg13g2

.PHONY: all setup gmid coil layout mirror extract sizer-bench signoff pytest pending test clean startup-reltol pushing crossings varicap flow rtl tuning-curves rc-loss model-record

all: setup gmid coil layout extract rtl signoff pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid: build/gmid/nmos_L0.13.csv

build/gmid/nmos_L0.13.csv: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --out build/gmid

coil:
	$(PYTHON) -m sizer --case sizer/design_case.toml --out ip/vco_coil.spice

layout:
	$(PYTHON) layout/vco_core.py --out build/layout/vco_core.gds

# Design review J3: the core XORed with its mirror image about the TP/TN axis, the pair and
# the bank's switches with their own half turn; only the exceptions named in the script differ.
mirror: layout
	$(PYTHON_EXE) layout/mirror.py build/layout/vco_core.gds

# The macro's benches simulate Magic's extraction with each MOS finger's twins merged (m).
extract: layout
	signoff extract signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge.py build/extracted/vco_core.spice build/extracted/vco_core.merged.spice

sizer-bench:
	$(PYTHON) -m sizer.bench

# Every configuration whole, side by side, each with its wall time (design review R10, D1).
# SIGNOFF OPEN passes (every miss is listed in signoff/pending); FAIL, ERROR or a missing
# verdict fails. vco_core is short: 2 cores; rufwakevco takes the rest.
signoff:
	@mkdir -p build; pids=""; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); j=8; [ "$$n" = vco_core ] && j=2; \
	  ( start=$$(date +%s); signoff run $$c -j $$j > build/signoff-$$n.log 2>&1; \
	    echo "wall time of $$c: $$(( $$(date +%s) - start )) s" >> build/signoff-$$n.log ) & pids="$$pids $$!"; \
	done; wait $$pids; fail=0; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); cat build/signoff-$$n.log; \
	  last=$$(grep -v "^wall time" build/signoff-$$n.log | tail -n 1); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff: $$c ended '$$last'"; fail=1;; esac; \
	done; exit $$fail

# vco_ctrl for d_cosim: the system bench's controller (benches/system.sp).
rtl: build/rtl/vco_ctrl.vvp

build/rtl/vco_ctrl.vvp: rtl/vco_ctrl.sv benches/logic/vco_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s vco_ctrl_cosim benches/logic/vco_ctrl_cosim.sv rtl/vco_ctrl.sv

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: what is not met yet =="; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty: nothing is pending)"; fi

test: setup gmid coil layout mirror extract rtl signoff pending pytest

clean:
	rm -rf build

# Recorded runs, too long for CI; their results go into doc/design_review.rst with the run that made them.
# Design review R4: the start-up bench at tt at reltol 1e-4 (sign-off) and 1e-6.
startup-reltol: extract
	mkdir -p build/records
	set -o pipefail; for r in 1e-4 1e-6; do \
	  signoff sim signoff/rufwakevco.toml startup --corner tt --samples 0 -D reltol=$$r \
	    --out build/records/reltol-$$r > build/records/startup-reltol-$$r.log 2>&1 || exit 1; \
	  grep -h "^t_settle_ns = " build/records/reltol-$$r/spec/startup/tt/post.log \
	    | sed "s/^/reltol $$r: /" || { echo "reltol $$r: no t_settle_ns"; exit 1; }; \
	done | tee build/records/startup-reltol.txt

# Design review R7: frequency pushing, the tune bench at tt at 1.08, 1.2 and 1.32 V.
pushing: extract
	mkdir -p build/records
	signoff sim signoff/rufwakevco.toml tune --corner tt --at vdd=1.08,1.2,1.32 \
	  --out build/records/pushing > build/records/pushing.log 2>&1
	set -o pipefail; $(PYTHON) benches/measure/pushing.py build/records/pushing/spec/tune | tee build/records/pushing.txt

# Design review G1, H5, J1, J2: the tank's wiring loss, the core extracted with parasitics "c"
# and "rc" with each layer's resistance at the bench's temperature (typical and maximum
# sheets) and the pair's gate resistance: loopgain at slow and 85 C, tune at slow_cmin and
# fast_cmax.
rc-loss: layout rtl
	PYTHON=$(PYTHON) bash benches/rc_loss.sh

# Design review F1 to F3: run A's six corner crossings on the current design, extracted.
# J13: the coil's inductance (L1, L2 of the sizer's pi-model) at -3% and +3%, tune at the
# coverage corners, each sign on a copy of the tree with ip/vco_coil.spice scaled; two at a time.
CROSSINGS := slow_cmin: fast_cmax: slow:temp=85 fast:temp=-40 fast:vdd=1.08 slow:vdd=1.32
COIL_PCT := -3 +3
COIL_CORNERS := slow_cmin fast_cmax
crossings: extract
	mkdir -p build/records/crossings
	pids=""; for x in $(CROSSINGS); do \
	  c=$${x%%:*}; a=$${x#*:}; n=$$c$${a:+_$${a/=/}}; \
	  signoff sim signoff/rufwakevco.toml tune loopgain oxide startup buffer powerdown -j 2 \
	    --corner $$c $${a:+--at $$a} --samples 0 --out build/records/crossings/$$n \
	    > build/records/crossings/$$n.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for p in $(COIL_PCT); do \
	  tree=build/records/coil$${p}pct; rm -rf $$tree; mkdir -p $$tree/build; \
	  git ls-files -z | rsync -a --from0 --files-from=- . $$tree/ || exit 1; \
	  cp -r build/layout build/extracted $$tree/build/ || exit 1; \
	  awk -v p=$$p '$$1 ~ /^L[12]$$/ && $$4 ~ /n$$/ { v = substr($$4, 1, length($$4) - 1) * (1 + p / 100); \
	      i = index($$0, $$4); $$0 = substr($$0, 1, i - 1) sprintf("%.6gn", v) substr($$0, i + length($$4)); n++ } \
	    { print } END { exit n != 2 }' ip/vco_coil.spice > $$tree/ip/vco_coil.spice \
	    || { echo "crossings: L1 and L2 not found in ip/vco_coil.spice"; exit 1; }; \
	  cpids=""; for c in $(COIL_CORNERS); do \
	    n=coil$${p}pct_$$c; \
	    ( cd $$tree && signoff sim signoff/rufwakevco.toml tune --corner $$c --samples 0 \
	        --out $(CURDIR)/build/records/crossings/$$n ) > build/records/crossings/$$n.log 2>&1 & cpids="$$cpids $$!"; \
	  done; wait $$cpids; \
	done; wait $$pids
	set -o pipefail; $(PYTHON) benches/measure/crossings.py build/records/crossings | tee build/records/crossings.txt

# The kit's thick-oxide varicap beside vco_var's thin-oxide PMOS over VTUNE 0 to 1.08 V, tt, 27 C.
KIT_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
varicap:
	mkdir -p build/records/varicap
	printf '.lib $(KIT_MODELS)/models/cornerMOShv.lib mos_tt\n.lib $(KIT_MODELS)/models/cornerMOSlv.lib mos_tt\n' \
	  > build/records/varicap/kit.lib
	printf 'osdi $(KIT_MODELS)/osdi/psp103.osdi\nosdi $(KIT_MODELS)/osdi/mosvar.osdi\n' > build/records/varicap/.spiceinit
	set -o pipefail; cd build/records/varicap && ngspice -b $(CURDIR)/benches/kit_varicap.sp 2>&1 \
	  | grep "^vtune" | tee ../varicap.txt

# The model's tuning curves, 8 codes x 13 VTUNE points, from the last signoff run's tt fit.
MODEL_RUN = build/signoff/rufwakevco/spec/model/tt
tuning-curves:
	mkdir -p build/records/curves
	$(PYTHON) benches/model/curves.py $(MODEL_RUN) build/records/curves

# vco_ctrl through the stock OpenROAD flow into build/flow, then its layout plot for doc/img.
flow:
	bash flow/run.sh
	$(PYTHON_EXE) doc/layout_png.py vco_ctrl

# Design review G8: the model bench at tt into model/fit_tt.txt, and the .va defaults that are
# more than 1e-4 off it (benches/model/record.py); tests/test_model_record.py holds them equal.
model-record: extract
	mkdir -p build/records
	signoff sim signoff/rufwakevco.toml model --corner tt --samples 0 --out build/records/model \
	  > build/records/model.log 2>&1
	$(PYTHON) benches/model/record.py build/records/model/spec/model/tt
