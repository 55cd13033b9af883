#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/wake_sequencer/base
reports=$work/reports/sky130hd/wake_sequencer/base
logs=$work/logs/sky130hd/wake_sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=$(nproc)
[ "$cores" -le 2 ] || cores=2

fail() {
  echo "$*" >&2
  exit 1
}

# Pulls exactly one number out of a log, or stops the run.
number() {
  local file=$1 pattern=$2 values
  [ -s "$file" ] || fail "missing or empty: $file"
  values=$(sed -n "s/$pattern/\1/p" "$file")
  [ "$(printf '%s\n' "$values" | grep -c .)" = 1 ] || fail "$file: no single line matching '$pattern'"
  echo "$values"
}

# STOCK FLOW
# Old results are removed first, so a step that fails cannot leave a report behind from an earlier run.
# The stock flow runs serially: a parent make's -j, passed down in MAKEFLAGS, breaks its step order.
rm -rf "$work"
mkdir -p "$work"
MAKEFLAGS= MFLAGS= make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" EMPIQ_ROOT="$root" NUM_CORES="$cores" > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; fail "flow failed, see $work/flow.log"; }

# ROUTING
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"
drc_entries=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
# The router reports a count after each of its passes, and the last one stands.
[ -s "$logs/5_2_route.log" ] || fail "missing $logs/5_2_route.log"
drc_count=$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$drc_count" ] || fail "$logs/5_2_route.log: no violation count from the detailed router"
ROUTED_ODB=$results/6_final.odb openroad -no_init -no_splash -exit "$root/flow/route_check.tcl" \
  > "$work/route_check.log" 2>&1 || fail "route check failed, see $work/route_check.log"
antenna_nets=$(number "$work/route_check.log" '^antenna_nets = \([0-9][0-9]*\)$')
clock_gates=$(number "$work/route_check.log" '^clock_gates = \([0-9][0-9]*\)$')
[ "$clock_gates" = 1 ] || fail "expected one sky130_fd_sc_hd__dlclkp_1 in the routed design, found $clock_gates"
echo "detailed router: $drc_count violations ($drc_entries in its report), antenna: $antenna_nets nets"
echo "route_violations = $(( (drc_count > drc_entries ? drc_count : drc_entries) + antenna_nets ))"

# TIMING
# One library corner at a time, on the routed netlist and its extracted parasitics.
setup=
hold=
for corner in ss_100C_1v60 ff_n40C_1v95; do
  log=$work/sta_$corner.log
  STA_LIB=$libs/sky130_fd_sc_hd__$corner.lib STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/constraint.sdc sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1 \
    || fail "sta failed at $corner, see $log"
  ! grep -q '^Error' "$log" || fail "sta reported an error at $corner, see $log"

  # Only the asynchronous captures, the clock gate's enable and the first stages of the FLAG_RAW and
  # CPOL synchronisers, may stay unconstrained.
  others=$(awk '/unconstrained endpoints/ {list = 1; next} list && /^  / {print; next} {list = 0}' "$log" \
    | grep -v -e '^  clock_gate/GATE$' -e '^  flag_sync\[0\].*/D$' -e '^  polarity_sync\[0\].*/D$' || true)
  [ -z "$others" ] || fail "unconstrained endpoints at $corner: $others"

  corner_setup=$(number "$log" '^worst slack max \(-*[0-9.]*\)$')
  corner_hold=$(number "$log" '^worst slack min \(-*[0-9.]*\)$')
  echo "$corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup=$(printf '%s\n' $setup "$corner_setup" | sort -g | head -1)
  hold=$(printf '%s\n' $hold "$corner_hold" | sort -g | head -1)
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
