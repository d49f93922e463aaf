#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh    Stock OpenROAD flow of the sequencer, timed per corner
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-build/flow/run}
mkdir -p "$run"
run=$(cd "$run" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
stdcell=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
cores=3
log=$run/flow.log

fail() {
  echo "error: $*" >&2
  echo "failed: $*" >> "$log"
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

# ----------------------------------------------------------------------------
# Tools and inputs
# ----------------------------------------------------------------------------

: > "$log"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for needed in "$flow_home/Makefile" "$root/flow/config.mk" "$root/flow/constraint.sdc" \
              "$stdcell/sg13g2_stdcell_slow_1p08V_125C.lib" "$stdcell/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
  [ -f "$needed" ] || fail "$needed is missing"
done

# ----------------------------------------------------------------------------
# Stock flow up to the final stage
# ----------------------------------------------------------------------------

# The flow is run from the run folder, because its extraction writes a
# scratch file into the working directory. Its own LVS fails on this kit and
# is left out.
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"
for stage in synth floorplan place cts route finish; do
  step "$stage" make -C "$work" -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=$cores "$stage"
done

results=$work/results/ihp-sg13g2/bertemp_seq/base
reports=$work/reports/ihp-sg13g2/bertemp_seq/base
for needed in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$needed" ] || fail "$needed is missing"
done

# ----------------------------------------------------------------------------
# Timing at each Liberty corner
# ----------------------------------------------------------------------------

# One corner is loaded at a time. The parasitics are those that the flow
# extracted from the routed layout with the platform's RCX rules.
for corner in slow fast; do
  case $corner in
    slow) liberty=$stdcell/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$stdcell/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  rm -f "$run/sta_$corner.txt"
  step "sta_$corner" env LIBERTY="$liberty" ODB="$results/6_final.odb" \
    SPEF="$results/6_final.spef" SDC="$root/flow/constraint.sdc" \
    CORNER=$corner FIGURES="$run/sta_$corner.txt" \
    openroad -no_init -exit -threads $cores "$root/flow/sta.tcl"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# violations adds the router's DRC markers after detailed routing to the
# antenna violations and the max slew, capacitance and fanout violators,
# each counted at both corners.
python3 "$root/flow/report.py" "$reports/5_route_drc.rpt" \
  "$run/sta_slow.txt" "$run/sta_fast.txt" > "$run/figures.txt" \
  || fail "the figures could not be read"
cat "$run/figures.txt"
