#!/usr/bin/env bash
# Core bench at one corner and bias code, by hand, on the extracted core unless CORE_NETLIST names another
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}
code=${2:-13}
folder=${3:-$root/runs/core/$corner-$code}
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"

# title, corner, cells, then the deck's body at the chosen code
{
  head -1 "$root/benches/core.sp"
  python3 "$root/scripts/corner_header.py" "$corner" ${MISMATCH:+mismatch}
  [ -z "${MISMATCH:-}" ] || echo ".option seed=${SEED:-1}"
  echo ".include ${CORE_NETLIST:-$root/build/extracted/ringamp_core.spice}"
  tail -n +2 "$root/benches/core.sp" | sed -e "s/^\.param period=20n bias_code=[0-9]*/.param period=20n bias_code=$code/" -e "s|\$ROOT|$root|g"
} > "$folder/core.sp"
grep -q "bias_code=$code\$" "$folder/core.sp" || { echo "core: the deck does not set bias_code"; exit 1; }
vdd=$(python3 -c "import sys; sys.path.insert(0, '$root/scripts'); from corner_header import CORNERS; print(CORNERS['$corner']['vdd'])")

echo "core: $corner, code $code, in $folder"
cd "$folder"
start=$(date +%s)
PDK=ihp-sg13g2 ngspice -b core.sp > core.log 2>&1 || { tail -20 core.log; exit 1; }
echo "core: ngspice took $(( $(date +%s) - start )) s"
SIGNOFF_VDD=$vdd PYTHONPATH=$root python3 -m ramres.core core.dat
