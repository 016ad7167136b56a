#!/usr/bin/env bash
# drc_cell.sh <gds> <topcell> <outdir>
# Kit KLayout DRC (run_drc.py) on one cell: extra rules (sg13g2_maximal: TGO.*,
# Gat.a3, Gat.a4, ...) stay ON, density off (lone cell). Writes
# <outdir>/<topcell>.drc.count and exits non-zero if any violation.
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: $0 <gds> <topcell> <outdir>" >&2; exit 2; }
gds=$(realpath "$1"); top=$2; out=$3
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
py=${KIT_PYTHON:-/opt/eda/bin/python}
mkdir -p "$out"; out=$(realpath "$out")
run="$out/drc"; rm -rf "$run"; rm -f "$out/$top.drc.count"
t0=$(date +%s.%N)
# run_drc.py exits 1 on violations; the count below decides.
run_kit_drc() {
    rm -rf "$run"
    "$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
        --path="$gds" --topcell="$top" --run_dir="$run" --no_density \
        --mp="${DRC_MP:-1}" > "$out/$top.drc.log" 2>&1 || true
}
run_kit_drc
# KLayout 0.30 sometimes dies with SIGSEGV in the multi-threaded deep-mode extra-rules deck
# (seen on blocks, on a rerun of the same GDS it completes): one full rerun, then any failure
# below stands.
if grep -q "returned non-zero exit status -\?11" "$out/$top.drc.log"; then
    echo "drc_cell: KLayout crashed (SIGSEGV), running the kit DRC once more" >&2
    run_kit_drc
fi
t1=$(date +%s.%N)
# Both decks must have run: main (ihp-sg13g2.drc) and sg13g2_maximal.
grep -q "Completed running Sg13g2_maximal checks\|sg13g2_maximal" "$out/$top.drc.log" \
    || { echo "drc_cell: extra rules deck did not run, see $out/$top.drc.log" >&2; exit 3; }
if grep -q "generated an exception\|Traceback\|ERROR.*did not generate" "$out/$top.drc.log"; then
    echo "drc_cell: run_drc.py failed, see $out/$top.drc.log" >&2; exit 3
fi
db=$(ls "$run"/*.lyrdb 2>/dev/null | head -1)
[ -n "$db" ] || { echo "drc_cell: no .lyrdb in $run" >&2; exit 3; }
python3 "$here/count_lyrdb.py" $(ls "$run"/*.lyrdb) > "$out/$top.drc.rules"
head -1 "$out/$top.drc.rules" > "$out/$top.drc.count"
n=$(cat "$out/$top.drc.count")
awk -v t="$top" -v n="$n" -v a="$t0" -v b="$t1" 'BEGIN{printf "%s: %s DRC violations (%.1f s)\n", t, n, b-a}'
tail -n +2 "$out/$top.drc.rules" | sed 's/^/  /'
[ "$n" -eq 0 ]
