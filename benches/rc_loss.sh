#!/usr/bin/env bash
# ==============================================================================
# rc_loss.sh                 Tank wiring loss: c against rc, hot
# ==============================================================================
# make rc-loss (recorded, not in CI). Copies of the tree, each extracted by signoff and merged:
#   c        the sign-off's capacitance extraction;
#   typ85    rc, typical sheets and cuts at 85 C, the pair's gate resistance added;
#   typm40   the same at -40 C (slow_cmin's temperature);
#   max85    rc, the process specification's maximum sheets and cuts at 85 C, gates added.
# The rc copies extract through a shadow kit whose Magic style holds each layer's resistance at
# the bench's temperature (benches/measure/rc_hot.py). loopgain at slow and 85 C on c, typ85
# and max85; tune at slow_cmin on c and typm40, at fast_cmax on c and typ85; all with KLU.
# benches/measure/rc_loss.py tabulates build/records/rc-loss.txt.
set -euo pipefail
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
out=build/records/rc-loss
rm -rf "$out"
mkdir -p "$out"
[ -f build/layout/vco_core.gds ] || { echo "rc-loss: no build/layout/vco_core.gds (make layout)"; exit 1; }
# the pair's gate contacts, as layout/pair.py draws them (one end unless it says GATE_ENDS = 2)
ends=$(sed -n 's/^GATE_ENDS *= *\([12]\).*/\1/p' layout/pair.py); ends=${ends:-1}
kits=$(mktemp -d "${TMPDIR:-/tmp}/rc-loss-kit.XXXXXX")
trap 'rm -rf "$kits"' EXIT

# ------------------------------------------------------------------- trees, extracted
declare -A TEMP=([typ85]=85 [typm40]=-40 [max85]=85)
declare -A SHEETS=([typ85]=typ [typm40]=typ [max85]=max)
for p in c typ85 typm40 max85; do
  tree=$out/tree-$p
  mkdir -p "$tree/build"
  git ls-files -z | rsync -a --from0 --files-from=- . "$tree/"
  cp -r build/layout build/rtl "$tree/build/"
  par=c; [ "$p" = c ] || par=rc
  sed -i "s/^parasitics = \"c\"/parasitics = \"$par\"/" "$tree/signoff/vco_core.toml"
  grep -q "^parasitics = \"$par\"" "$tree/signoff/vco_core.toml" || { echo "rc-loss: no parasitics key"; exit 1; }
  # KLU (neither bench has a .noise): the rc tune from about 6 to about 1.5 minutes a point.
  sed -i 's/^options = "method=gear reltol=$reltol rshunt=1e12"$/options = "method=gear reltol=$reltol rshunt=1e12 klu"/; 1i patience = 2' \
    "$tree/signoff/rufwakevco.toml"
  grep -q 'rshunt=1e12 klu"$' "$tree/signoff/rufwakevco.toml" || { echo "rc-loss: no [spice] options line"; exit 1; }
  kit=$PDK_ROOT
  if [ "$p" != c ]; then
    kit=$kits/$p
    $PYTHON benches/measure/rc_hot.py kit "$kit" --temp "${TEMP[$p]}" --sheets "${SHEETS[$p]}"
  fi
  ( cd "$tree" && PDK_ROOT=$kit signoff extract signoff/vco_core.toml vco_core \
      && $PYTHON layout/merge.py build/extracted/vco_core.spice build/extracted/vco_core.merged.spice ) \
    > "$out/extract-$p.log" 2>&1 || { echo "rc-loss: extraction $p failed"; tail "$out/extract-$p.log"; exit 1; }
  if [ "$p" != c ]; then
    m=$tree/build/extracted/vco_core.merged.spice
    mv "$m" "$m.cold"
    $PYTHON benches/measure/rc_hot.py netlist "$m.cold" "$m" --temp "${TEMP[$p]}" --sheets "${SHEETS[$p]}" --gate-ends "$ends"
  fi
  echo "wire resistors (Rw) in the $p extraction: $(grep -c "^Rw" "$tree/build/extracted/vco_core.merged.spice" || true)"
done

# ------------------------------------------------------------------- benches, side by side
runs=("c loopgain slow temp=85" "typ85 loopgain slow temp=85" "max85 loopgain slow temp=85"
      "c tune slow_cmin -" "typm40 tune slow_cmin -" "c tune fast_cmax -" "typ85 tune fast_cmax -")
mkdir -p "$out/runs"
pids=()
for r in "${runs[@]}"; do
  set -- $r
  at=(); [ "$4" != "-" ] && at=(--at "$4")
  ( cd "$out/tree-$1" && signoff sim signoff/rufwakevco.toml "$2" --corner "$3" "${at[@]}" --samples 0 \
      --out "../runs/$1/$2-$3" > "../runs-$1-$2-$3.log" 2>&1 ) &
  pids+=($!)
done
fail=0
for pid in "${pids[@]}"; do wait "$pid" || fail=1; done
[ $fail = 0 ] || echo "rc-loss: a bench run ended non-zero (a missed row, or a failure: see $out/runs-*.log)"
$PYTHON benches/measure/rc_loss.py "$out/runs" | tee build/records/rc-loss.txt
