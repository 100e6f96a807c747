#!/usr/bin/env bash
# ramres model run: the model's block runs at one corner, outside signoff
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}
shift || true
folder=$root/runs/model-$corner
for ((index = 1; index <= $#; index++)); do
  if [ "${!index}" = "--code" ]; then
    next=$((index + 1))
    folder=$folder-code${!next}
  fi
done

# prepare the run folder
rm -rf "$folder"
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
python3 "$root/scripts/corner_header.py" "$corner" > "$folder/header.inc"
{
  for netlist in "$root"/build/xschem/*.spice "$root/build/logic/ramres_ctrl.spice"; do
    echo ".include $netlist"
  done
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
} > "$folder/cells.inc"

# take the corner's supply and temperature from the header's first line
read -r vdd temp < <(awk 'NR == 1 { print $4, $6 }' "$folder/header.inc")
echo "model_run: corner $corner, $vdd V, $temp C, in $folder"

cd "$folder"
SIGNOFF_HEADER=$folder/header.inc SIGNOFF_NETLIST=$folder/cells.inc SIGNOFF_DIR=$folder \
SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2 \
  python3 "$root/benches/sdr.py" --model-only "$@"
