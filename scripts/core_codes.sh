#!/usr/bin/env bash
# Core bench at every bias code of one corner, a few at a time
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}
jobs=${2:-4}
out=$root/runs/core/codes/$corner
mkdir -p "$out"

# run the codes, then print one row per code
seq 0 15 | xargs -P "$jobs" -I{} sh -c "'$root/scripts/core_run.sh' '$corner' {} '$out/{}' > '$out/{}.txt' 2>&1 || true"
echo "| code | error_mv | drift_mv | cm_end_mv | cmc_last_v |"
echo "|---|---|---|---|---|"
for code in $(seq 0 15); do
  file=$out/$code.txt
  value() { sed -n "s/^$1 = //p" "$file"; }
  if grep -q "^error_mv = " "$file"; then
    echo "| $code | $(value error_mv) | $(value drift_mv) | $(value cm_end_mv) | $(value cmc_last_v) |"
  else
    echo "| $code | failed | | | |"
  fi
done
