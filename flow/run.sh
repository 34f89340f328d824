#!/usr/bin/env bash
# Place and route medsup_ctrl on the stock flow into OUT, then time it at each corner
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUT" >&2
  exit 2
fi

# tools and inputs
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "flow: no ihp-sg13g2 kit in $PDK_ROOT" >&2; exit 1; }
netlist=${MEDSUP_NETLIST:-$root/build/ctrl/medsup_ctrl_synth.v}
[ -f "$netlist" ] || { echo "flow: no netlist $netlist (make ctrl)" >&2; exit 1; }

out=$(mkdir -p "$1" && cd "$1" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out"/timing_*.rpt
orfs=(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out"
      SYNTH_NETLIST_FILES="$netlist")
setting() { "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"; }

# place, route, fill, extract and DRC
if ! "${orfs[@]}" finish drc > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi

# Timing is judged with one corner loaded at a time, because in a two-corner session
# the generated clocks' latency mixes the corners.
results=$(setting RESULTS_DIR)
for corner in slow fast; do
  lib=$(setting "$(echo $corner | tr a-z A-Z)_LIB_FILES")
  if ! FLOW_PLATFORM_DIR=$(setting PLATFORM_DIR) TIMING_LIB=$lib \
      TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
      TIMING_SDC=$root/flow/constraint.sdc \
      openroad -no_init -exit "$root/flow/timing.tcl" > "$out/timing_$corner.rpt" 2>&1; then
    tail -20 "$out/timing_$corner.rpt" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

# CPU seconds of every step, for the run-time budget
times > "$out/times.txt"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/);
  printf "%.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$out/times.txt" > "$out/cpu_seconds.txt"
