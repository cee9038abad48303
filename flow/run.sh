#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
run=$(mkdir -p "$run" && cd "$run" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$run/results/ihp-sg13g2/shatemp_ctrl/base
reports=$run/reports/ihp-sg13g2/shatemp_ctrl/base
log=$run/flow.log

fail() {
  echo "flow: $*" >&2
  exit 1
}

# RUN FOLDER
rm -rf "$run"/{objects,results,logs,reports} "$log"
for file in config.mk constraint.sdc make_tracks.tcl fastroute.tcl timing.tcl checks.tcl; do
  cp "$root/flow/$file" "$run/$file"
done

# FLOW
# Drop a calling make's flags, which would otherwise reach the flow's own sub-makes.
unset MAKEFLAGS MAKELEVEL MFLAGS
# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
export SHATEMP_RTL=$root/rtl/shatemp_ctrl.sv
export NUM_CORES=${NUM_CORES:-2}

start=$(date +%s)
if ! make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" WORK_HOME="$run" finish >"$log" 2>&1; then
  tail -n 40 "$log" >&2
  fail "the flow failed, see $log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
  [ -s "$file" ] || fail "missing $file"
done
flow_end=$(date +%s)

# SIGN-OFF FIGURES
export FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$run/constraint.sdc

figure() {
  local name=$1 file=$2 value
  value=$(sed -n "s/^$name = \(-\{0,1\}[0-9][0-9.eE+-]*\)\$/\1/p" "$file" | tail -n 1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no figure $name in $file"
  echo "$value"
}

slacks=()
electrical=0
for corner in slow fast; do
  case $corner in
    slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  corner_log=$run/timing_$corner.log
  TIMING_CORNER=$corner TIMING_LIBS=$libs openroad -no_init -exit "$run/timing.tcl" >"$corner_log" 2>&1 \
    || { tail -n 20 "$corner_log" >&2; fail "timing at the $corner corner failed"; }
  for check in setup hold; do
    value=$(figure "${corner}_${check}_ns" "$corner_log")
    echo "${corner}_${check}_ns = $value"
    slacks+=("$value")
  done
  value=$(figure "${corner}_electrical_violations" "$corner_log")
  echo "${corner}_electrical_violations = $value"
  electrical=$((electrical + value))
done

checks_log=$run/checks.log
openroad -no_init -exit "$run/checks.tcl" >"$checks_log" 2>&1 \
  || { tail -n 20 "$checks_log" >&2; fail "routing checks failed"; }
drc=$(figure drc_violations "$checks_log")
antennas=$(figure antenna_violations "$checks_log")
echo "drc_violations = $drc"
echo "antenna_violations = $antennas"

echo "flow run time: $((flow_end - start)) s on $NUM_CORES cores"
printf '%s\n' "${slacks[@]}" | awk 'NR == 1 || $1 < worst { worst = $1 } END { printf "slack_ns = %.4f\n", worst }'
echo "violations = $((drc + antennas + electrical))"
