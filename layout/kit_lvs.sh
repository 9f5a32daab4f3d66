#!/usr/bin/env bash
# The kit's KLayout LVS deck on the drawn combiner: kit_lvs.sh GDS SCHEMATIC FOLDER
set -euo pipefail

gds=$1
schematic=$2
folder=$3
deck="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
python=${PYTHON_EXE:?PYTHON_EXE is not set}
result="$folder/result.txt"

for file in "$gds" "$schematic" "$deck"; do
    if [ ! -f "$file" ]; then
        echo "kit LVS cannot run: $file is missing" >&2
        exit 1
    fi
done
rm -rf "$folder"
mkdir -p "$folder"

# The deck reads an X line as a call to a subcircuit that it does not have, so the
# schematic's MOSFETs and MIMs are handed to it as M and C elements
awk '$1 ~ /^[Xx]/ && $6 ~ /^sg13_lv_[np]mos$/ { $1 = "M" substr($1, 2) }
     $1 ~ /^[Xx]/ && $4 == "cap_cmim" { $1 = "C" substr($1, 2) }
     { print }' "$schematic" > "$folder/combiner.cdl"
if grep -qi '^x' "$folder/combiner.cdl"; then
    echo "kit LVS cannot run: $schematic holds instances that are neither MOSFETs nor MIMs" >&2
    exit 1
fi

if ! "$python" "$deck" --layout="$gds" --netlist="$folder/combiner.cdl" --run_dir="$folder/run" \
        --topcell=combiner > "$folder/run.log" 2>&1; then
    echo "kit LVS did not run; see $folder/run.log" >&2
    exit 1
fi

# run_lvs.py exits 0 on a mismatch too, so the verdict is read from its summary
outcome=$(grep -o 'Comparison mode: [A-Z]*[^|]*' "$folder/run.log" | tail -n 1 | sed 's/ *$//')
if [ -z "$outcome" ]; then
    echo "kit LVS gave no comparison result; see $folder/run.log" >&2
    exit 1
fi
printf 'kit LVS deck (run_lvs.py) on %s against %s: %s\n' "$gds" "$schematic" "$outcome" | tee "$result"
case "$outcome" in
    *"PASS (netlists match)"*) ;;
    *) exit 1 ;;
esac
