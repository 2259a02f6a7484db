#!/usr/bin/env bash
# Counter logic through the kit's stock OpenROAD flow, then violations and slack of the routed block
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
build=$(realpath -m "${FLOW_BUILD:-build/flow}")

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
[[ -n ${LOGIC_RTL:-} ]] || fail "LOGIC_RTL is not set; run 'make flow'"
command -v openroad > /dev/null || fail "openroad is not on PATH"

rtl=()
for file in $LOGIC_RTL; do
  [[ -f $file ]] || fail "$file not found"
  rtl+=("$(realpath "$file")")
done

# stock flow, routed and extracted
# abc can hang without a writable TMPDIR and a known TERM
export TMPDIR=/tmp TERM=xterm
rm -rf "$build"
mkdir -p "$build"
if ! (cd "$build" && FLOW_RTL="${rtl[*]}" make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 finish) > "$build/flow.log" 2>&1; then
  tail -n 20 "$build/flow.log" >&2
  fail "the OpenROAD flow failed ($build/flow.log)"
fi
if grep -l '^\[ERROR' "$build"/logs/*/*/*/*.log >&2; then
  fail "the flow logged an error"
fi

results=$build/results/ihp-sg13g2/pixel_logic/base
reports=$build/reports/ihp-sg13g2/pixel_logic/base
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# figures from the final database
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
FLOW_RESULTS=$results FLOW_REPORTS=$reports \
  FLOW_SLOW_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib FLOW_FAST_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -exit -no_init -threads 2 "$root/flow/report.tcl" > "$build/report.log" 2>&1 \
  || { tail -n 20 "$build/report.log" >&2; fail "the timing report failed ($build/report.log)"; }

names="drc_violations antenna_violations unrouted_nets route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns"
for name in $names; do
  grep -Eq "^$name = -?[0-9.]+$" "$build/report.log" || fail "no $name in $build/report.log"
done
grep -E "^($(tr ' ' '|' <<< "$names")) = " "$build/report.log"
