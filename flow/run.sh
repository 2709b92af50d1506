#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
results="$work/results/sky130hd/controller/base"
reports="$work/reports/sky130hd/controller/base"
figures="$work/figures"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Yosys' abc hangs on a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES="${FLOW_CORES:-2}"

fail() {
  echo "error: $*" >&2
  exit 1
}

# FLOW
# Every run starts from an empty folder, so no stage comes from an older run.
rm -rf "$work"
mkdir -p "$work" "$figures"
for target in all drc; do
  if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      "$target" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped at make $target, see $work/flow.log"
  fi
done
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/6_drc.lyrdb"; do
  [ -s "$file" ] || fail "the flow left no $file"
done
cp "$reports/6_drc.lyrdb" "$figures/drc.lyrdb"

# REPORTS
# One openroad session a corner, so that no corner's clock latency mixes with another's.
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  name=${corner%%:*}
  if ! CORNER="$name" LIBERTY="$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib" RESULTS="$results" \
      SDC="$root/flow/constraint.sdc" FIGURES="$figures" \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/signoff.tcl" > "$figures/$name.log" 2>&1; then
    tail -n 20 "$figures/$name.log" >&2
    fail "the $name report failed, see $figures/$name.log"
  fi
done

python3 "$root/measure/flow_figures.py" "$figures"
