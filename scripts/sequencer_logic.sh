#!/usr/bin/env bash
set -euo pipefail

mode=${1:?usage: scripts/sequencer_logic.sh bench|reset [output folder]}
out=${2:-${SIGNOFF_DIR:-build/rtl/logic}}
cells=("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v"
       "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
mkdir -p "$out"

fail() {
  echo "$*" >&2
  exit 1
}

# SIMULATION
# A failed compile, a crash or a run that stops short of its $finish is an error, not a figure.
simulate() {
  local name=$1 top=$2
  shift 2
  iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -o "$out/$name.vvp" -s "$top" "${cells[@]}" "$@" \
    > "$out/$name.compile.log" 2>&1 || { cat "$out/$name.compile.log" >&2; fail "$name: compile failed"; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || { tail -20 "$out/$name.log" >&2; fail "$name: vvp failed"; }
  grep -q '\$finish called' "$out/$name.log" || fail "$name: the run stopped before its end"
}

figure() {
  local log=$1 name=$2 values
  values=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
  [ "$(printf '%s\n' "$values" | grep -c .)" = 1 ] || fail "$log: no single '$name' line"
  echo "$values"
}

case $mode in
  bench)
    simulate bench sequencer_bench_tb rtl/wake_sequencer.sv tests/rtl/sequencer_bench_tb.sv
    grep -E '^(FAIL|note)' "$out/bench.log" || true
    echo "failures = $(figure "$out/bench.log" failures)"
    echo "checks = $(figure "$out/bench.log" checks)"
    ;;

  reset)
    make -s build/rtl/wake_sequencer_netlist.v
    simulate reset_rtl sequencer_reset_tb rtl/wake_sequencer.sv tests/rtl/sequencer_reset_tb.sv
    simulate reset_gates sequencer_reset_tb build/rtl/wake_sequencer_netlist.v tests/rtl/sequencer_reset_tb.sv
    total=0
    for run in rtl gates; do
      log=$out/reset_$run.log
      grep '^UNKNOWN' "$log" || true
      samples=$(figure "$log" samples)
      unknown=$(figure "$log" unknown_outputs)
      [ "$samples" -gt 0 ] || fail "$log: no sample taken"
      echo "$run: $unknown unknown of $samples samples"
      total=$((total + unknown))
    done
    echo "unknown_outputs = $total"
    ;;

  *)
    fail "unknown mode: $mode"
    ;;
esac
