#!/usr/bin/env bash
# Sequencer simulation in Icarus
set -uo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"

case "${1:-}" in
  bench) top=sequencer_bench; figure=failures ;;
  reset) top=reset_test; figure=unknown_outputs ;;
  *) echo "usage: $0 bench|reset" >&2; exit 2 ;;
esac

out="${SIGNOFF_DIR:-$root/build/seq_sim}"
mkdir -p "$out"
log="$out/$top.log"
rm -f "$out/$top.vvp" "$log"

# Compile the design with its testbench
echo "compiling $top into $out"
if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$top.vvp" \
    "$root/tests/sequencer/$top.sv" "$root/rtl/clusterd_sequencer.sv" >"$out/$top.compile.log" 2>&1; then
  cat "$out/$top.compile.log"
  echo "compilation of $top failed"
  exit 1
fi

# Simulate, showing progress but holding the figure back until the run is judged
echo "simulating $top"
vvp -n "$out/$top.vvp" >"$log" 2>&1
status=$?
grep -v -E "^$figure = " "$log"
if [ "$status" -ne 0 ]; then
  echo "simulation of $top failed with status $status"
  exit 1
fi

# Print the figure only from a run that printed it exactly once and then finished
count=$(grep -c -E "^$figure = [0-9]+$" "$log")
if [ "$count" -ne 1 ]; then
  echo "expected one '$figure' line from $top, found $count"
  exit 1
fi
if ! tail -n 1 "$log" | grep -q 'finish called'; then
  echo "$top did not reach its end"
  exit 1
fi
grep -E "^$figure = [0-9]+$" "$log"
