#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# drc_quick.sh  the kit's KLayout DRC on one GDS while drawing
# ----------------------------------------------------------------------------------------------
set -euo pipefail
gds=$1
cell=$(basename "$gds" .gds)
out=build/drc/$cell
rm -rf "$out" && mkdir -p "$out"

# run_drc.py exits non-zero when it finds violations; its report decides
status=0
"${PYTHON_EXE:-python3}" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$gds" --topcell="$cell" --run_dir="$out" --mp=4 --no_density > "$out/run.txt" 2>&1 \
    || status=$?
shopt -s nullglob
reports=("$out"/*_full.lyrdb)
if [ ${#reports[@]} -ne 1 ]; then
    echo "drc_quick: no report from run_drc.py (exit $status), see $out/run.txt"
    exit 2
fi
"${PYTHON_EXE:-python3}" scripts/rdb_summary.py "${reports[0]}"
