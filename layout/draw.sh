#!/bin/bash
# ------------------------------------------------------------------
# draw.sh  runs one layout script in Magic into build/layout
# ------------------------------------------------------------------
set -euo pipefail

script=$(realpath "$1")
here=$(dirname "$script")
block=$(basename "$script" .tcl)
python=${KLAYOUT_PYTHON:-${PYTHON_EXE:-python3}}
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

mkdir -p build/layout
cd build/layout
rm -f "$block.gds"
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$script" < /dev/null > "$block.log" 2>&1
if grep -q "^Error\|Tcl error\|error while\|^invalid command" "$block.log" || [ ! -s "$block.gds" ]; then
    cat "$block.log" >&2
    exit 1
fi
"$python" "$here/extblock.py" "$block.gds"
