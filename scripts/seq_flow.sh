#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -uo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/seq_flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
cores="${SEQ_FLOW_CORES:-1}"
mkdir -p "$out"
out="$(cd "$out" && pwd)"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

flow=(make -C "$flow_home" --no-print-directory
      DESIGN_CONFIG="$root/flow/sequencer/config.mk" WORK_HOME="$out" NUM_CORES="$cores")
results="$out/results/sky130hd/sequencer/base"
logs="$out/logs/sky130hd/sequencer/base"
started=$(date +%s)

# Run each stage, stopping at the first that fails
for stage in synth floorplan place cts route finish; do
  echo "running $stage"
  if ! "${flow[@]}" "$stage" >"$out/$stage.log" 2>&1; then
    tail -n 40 "$out/$stage.log"
    echo "flow stage $stage failed, log in $out/$stage.log"
    exit 1
  fi
done
echo "flow took $(( $(date +%s) - started )) s on $cores core(s)"

# Read the routing violations left by detailed routing
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { echo "no routing violation count in $logs/5_2_route.json"; exit 1; }

# Count the cells and their area
python3 - "$logs/6_report.json" <<'PY' || { echo "no cell count in the final report"; exit 1; }
import json, sys
metrics = json.load(open(sys.argv[1]))
prefix = "finish__design__instance__"
taps = metrics[prefix + "count__class:tap_cell"]
cells = metrics[prefix + "count__stdcell"] - taps
flops = metrics[prefix + "count__class:sequential_cell"]
area = metrics[prefix + "area__stdcell"] - metrics[prefix + "area__class:tap_cell"]
print(f"final design: {cells} cells ({flops} flip-flops) and {taps} tap cells, "
      f"cell area {area:.1f} um2 in a core of {metrics['finish__design__core__area']:.0f} um2")
PY

# Time the final design at each corner alone, with the extracted parasitics
# and the derates of the constraints
flow_value() { "${flow[@]}" -s print-"$1" | sed -n "s/^$1: //p"; }
for corner in slow fast; do
  lib=$(flow_value "${corner^^}_LIB_FILES")
  cat >"$out/sta_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib
read_spef $results/6_final.spef
read_sdc $root/flow/sequencer/constraint.sdc
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "worst setup [sta::worst_slack -max]"
puts "worst hold [sta::worst_slack -min]"
TCL
  echo "timing the $corner corner with $(basename "$lib")"
  if ! openroad -no_init -exit "$out/sta_$corner.tcl" >"$out/sta_$corner.log" 2>&1; then
    tail -n 20 "$out/sta_$corner.log"
    echo "timing at the $corner corner failed"
    exit 1
  fi
  setup=$(sed -n 's/^worst setup \([-0-9.eE+]*\)$/\1/p' "$out/sta_$corner.log")
  hold=$(sed -n 's/^worst hold \([-0-9.eE+]*\)$/\1/p' "$out/sta_$corner.log")
  if [ -z "$setup" ] || [ -z "$hold" ]; then
    echo "no slack in $out/sta_$corner.log"
    exit 1
  fi
  printf '%s corner: worst setup slack %.3f ns, worst hold slack %.3f ns\n' "$corner" "$setup" "$hold"
  declare "slack_$corner=$(python3 -c "print(f'{min($setup, $hold):.3f}')")"
done

echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
