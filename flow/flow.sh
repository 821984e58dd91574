#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?no run folder}}
mkdir -p "$work" && work=$(cd "$work" && pwd) || exit 1
results=$work/results/ihp-sg13g2/bias_ctrl/base
reports=$work/reports/ihp-sg13g2/bias_ctrl/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# STOCK FLOW
# Every work folder of the flow goes under $work, so neither $FLOW_HOME nor the repository is written.
cd "$work" || exit 1
rm -rf logs objects reports results
/usr/bin/time -f "%e %U %S" -o "$work/flow.time" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  >"$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; fail "the stock flow stopped, see $work/flow.log"; }
read -r wall user system <"$work/flow.time" || fail "no run time of the flow"
echo "flow run time: $wall s wall, $(awk "BEGIN { print $user + $system }") s CPU"

# TIMING AT EACH CORNER ALONE
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  cat >"$work/sta_$corner.tcl" <<EOF
read_liberty $lib
read_db $results/6_final.odb
read_sdc $root/flow/bias_ctrl.sdc
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay min_max -group_path_count 100 -endpoint_path_count 1 -digits 4 > $work/sta_$corner.rpt
report_design_area
EOF
  openroad -no_init -no_splash -exit "$work/sta_$corner.tcl" >"$work/sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner did not run, see $work/sta_$corner.log"
done
grep '^Design area' "$work/sta_slow.log"

# FIGURES
python3 "$root/flow/reports.py" --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" \
  --drc "$reports/5_route_drc.rpt" --endpoints 10 || fail "a report could not be read"

# EQUIVALENCE WITH THE TRANSISTOR-LEVEL CIRCUIT
python3 "$root/flow/equiv.py" "$root/circuits/bias_ctrl.sp" "$results/6_final.v" --work "$work/equiv" \
  || fail "the routed netlist and circuits/bias_ctrl.sp differ, or the check did not run"
