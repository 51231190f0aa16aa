#!/bin/bash
# ------------------------------------------------------------------
# draw.sh  runs one layout script in Magic into build/layout
# ------------------------------------------------------------------
set -euo pipefail

script=$(realpath "$1")
mkdir -p build/layout
cd build/layout
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" "$script" < /dev/null > "$(basename "$script" .tcl).log" 2>&1
grep -q "^Error\|^Tcl error\|error while" "$(basename "$script" .tcl).log" && { cat "$(basename "$script" .tcl).log" >&2; exit 1; }
test -s "$(basename "$script" .tcl).gds"
