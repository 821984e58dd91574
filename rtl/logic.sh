#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?no run folder}}
mkdir -p "$work" || exit 1

if ! iverilog -g2012 -Wall -o "$work/bias_ctrl_tb.vvp" "$root/rtl/bias_ctrl.sv" "$root/rtl/bias_ctrl_tb.sv" >"$work/iverilog.log" 2>&1; then
  cat "$work/iverilog.log" >&2
  echo "logic: the bench does not compile" >&2
  exit 1
fi

vvp -n "$work/bias_ctrl_tb.vvp" >"$work/vvp.log" 2>&1
status=$?
cat "$work/vvp.log"

# A run that stops early prints no count, which must not read as a pass.
if [ $status -ne 0 ] || ! grep -Eq '^failures = [0-9]+$' "$work/vvp.log"; then
  echo "logic: the bench ended without a failure count (vvp exit $status)" >&2
  exit 1
fi
