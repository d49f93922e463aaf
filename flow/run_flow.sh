#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh    Sequencer through the stock flow, timed per corner
# ----------------------------------------------------------------------------
set -euo pipefail

usage="usage: run_flow.sh build|time"
[ $# -eq 1 ] || { echo "$usage" >&2; exit 2; }
mode=$1

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
config=${FLOW_CONFIG:-$root/flow/config.mk}
work=${FLOW_WORK:-$root/build/flow/orfs}
results=$work/results/ihp-sg13g2/bertemp_seq/base
reports=$work/reports/ihp-sg13g2/bertemp_seq/base
cores=3

case $mode in
  build) run=$work ;;
  time)  run=${SIGNOFF_DIR:-$root/build/flow/time} ;;
  *)     echo "$usage" >&2; exit 2 ;;
esac
log=$run/flow.log

fail() {
  echo "error: $*" >&2
  [ -d "$run" ] && echo "failed: $*" >> "$log"
  exit 1
}

# Each step writes its output to STEP.log and one timed line to flow.log.
step() {
  local name=$1
  shift
  local start=$SECONDS
  if ! "$@" > "$run/$name.log" 2>&1; then
    tail -n 20 "$run/$name.log" >&2
    fail "$name failed, see $run/$name.log"
  fi
  printf '%-10s %4d s\n' "$name" $((SECONDS - start)) >> "$log"
}

for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# ----------------------------------------------------------------------------
# Build: stock flow up to the final stage
# ----------------------------------------------------------------------------

# The flow is run from its work folder, because its extraction writes a
# scratch file into the working directory. Its own LVS fails on this kit and
# is left out.
if [ "$mode" = build ]; then
  for needed in "$flow_home/Makefile" "$config" "$root/flow/constraint.sdc"; do
    [ -f "$needed" ] || fail "$needed is missing"
  done
  rm -rf "$work"
  mkdir -p "$work"
  : > "$log"
  for stage in synth floorplan place cts route finish; do
    step "$stage" make -C "$work" -f "$flow_home/Makefile" \
      FLOW_HOME="$flow_home" DESIGN_CONFIG="$config" \
      WORK_HOME="$work" NUM_CORES=$cores "$stage"
  done
  for needed in 6_final.odb 6_final.spef 6_final.v; do
    [ -f "$results/$needed" ] || fail "$results/$needed is missing"
  done
  exit 0
fi

# ----------------------------------------------------------------------------
# Time: the routed database at each Liberty corner
# ----------------------------------------------------------------------------

mkdir -p "$run"
: > "$log"
liberty_slow=$(cd "$root" && python3 -c "from bertemp import kit; print(kit.LIBERTY['slow'])")
liberty_fast=$(cd "$root" && python3 -c "from bertemp import kit; print(kit.LIBERTY['fast'])")
for needed in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
              "$liberty_slow" "$liberty_fast"; do
  [ -f "$needed" ] || fail "$needed is missing; make flow builds it"
done
for source in "$root"/rtl/bertemp_pkg.sv "$root"/rtl/bertemp_seq.sv "$root"/rtl/bertemp_clock_gate.sv "$config" "$root"/flow/*.tcl "$root/flow/constraint.sdc"; do
  [ "$results/6_final.odb" -nt "$source" ] || fail "$results/6_final.odb is older than $source; make flow rebuilds it"
done

# One corner is loaded at a time. The parasitics are those that the flow
# extracted from the routed layout with the platform's RCX rules.
for corner in slow fast; do
  case $corner in
    slow) liberty=$liberty_slow ;;
    fast) liberty=$liberty_fast ;;
  esac
  rm -f "$run/sta_$corner.txt"
  step "sta_$corner" env LIBERTY="$liberty" ODB="$results/6_final.odb" \
    SPEF="$results/6_final.spef" SDC="$root/flow/constraint.sdc" \
    CORNER=$corner FIGURES="$run/sta_$corner.txt" \
    openroad -no_init -exit -threads $cores "$root/flow/sta.tcl"
done

# violations adds the router's DRC markers after detailed routing to the
# antenna violations and the max slew, capacitance and fanout violators,
# each counted at both corners.
python3 "$root/flow/report.py" "$reports/5_route_drc.rpt" \
  "$run/sta_slow.txt" "$run/sta_fast.txt" > "$run/figures.txt" \
  || fail "the figures could not be read"
cat "$run/figures.txt"
