#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
for source in rtl/pavleak_logic.sv rtl/pavleak_seq.sv rtl/pavleak_burst.sv; do
  test -f "$root/$source" || { echo "flow: $source is missing" >&2; exit 1; }
done

# FRESH RUN
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
# yosys-abc can hang under a long TMPDIR, so it is kept short.
start=$(date +%s)
if ! TMPDIR=/tmp make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: make failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: wall time $(( $(date +%s) - start )) s" >&2

# FIGURES
python3 "$root/flow/figures.py" "$work"
