#!/bin/bash
# Runs each deck test from the repository root and passes when every `*_failures = N` line reads 0.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/.spiceinit"
echo "set num_threads=1" >> "$work/.spiceinit"
export SPICE_USERINIT_DIR=$work

status=0
for deck in "$@"; do
  log="$work/$(basename "$deck").log"
  (cd "$root" && ngspice -b "$deck") > "$log" 2>&1
  code=$?
  counts=$(grep -E '^[a-z_]+_failures = ' "$log")
  if [ $code -ne 0 ] || [ -z "$counts" ]; then
    echo "FAIL $deck: ngspice exit $code, no failure count"
    tail -n 5 "$log"
    status=1
  elif echo "$counts" | grep -qvE '= 0(\.0+)?(e\+00)?$'; then
    echo "FAIL $deck: $counts"
    status=1
  else
    echo "pass $deck: $counts"
  fi
done
exit $status
