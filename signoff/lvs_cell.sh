#!/usr/bin/env bash
# lvs_cell.sh <gds> <cdl> <topcell> <outdir>
# The library's LVS step, two terms:
#   netlists    kit KLayout LVS (run_lvs.py, default options, no relaxations: W and L of every
#               device compared exactly, specification section 6 `lvs_wl_tolerance`).  run_lvs.py
#               exits 0 even on a mismatch, so the verdict is read from its log.
#   port order  the .SUBCKT line of every library cell in the schematic holds the cell's port
#               order (signoff/port_order.py, `port_order`): KLayout pairs the top circuit's
#               pins by topology and would match a schematic whose ports are listed out of order.
# Writes <outdir>/<topcell>.lvs.status (match|mismatch); non-zero exit unless both terms hold.
set -euo pipefail
[ $# -eq 4 ] || { echo "usage: $0 <gds> <cdl> <topcell> <outdir>" >&2; exit 2; }
gds=$(realpath "$1"); cdl=$(realpath "$2"); top=$3; out=$4
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
py=${KIT_PYTHON:-/opt/eda/bin/python}
mkdir -p "$out"; out=$(realpath "$out")
run="$out/lvs"; rm -rf "$run"; status="$out/$top.lvs.status"; rm -f "$status"
t0=$(date +%s.%N)
rc=0
"$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" \
    --layout="$gds" --netlist="$cdl" --topcell="$top" --run_dir="$run" \
    > "$out/$top.lvs.log" 2>&1 || rc=$?
t1=$(date +%s.%N)
# run_lvs.py names its log after the layout file, not the top cell
log="$run/$(basename "$gds" .gds).log"
secs=$(awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.1f", b-a}')
# The port order: a schematic out of order fails whatever KLayout says.
ports_rc=0
ports=$(python3 "$here/port_order.py" cdl "$cdl" 2>&1) || ports_rc=$?
echo "$ports" > "$out/$top.ports.log"
if [ $ports_rc -eq 2 ]; then
    echo mismatch > "$status"; echo "$top: LVS: port order not checked: $ports" >&2; exit 3
fi
# KLayout's verdict, read once from its log: match, mismatch, or none (it did not finish).
said=none
if [ -f "$log" ]; then
    if grep -q "Netlists don't match" "$log"; then said=mismatch
    elif grep -q "Netlists match" "$log"; then said=match; fi
fi
# Guard (cf. IHP-Open-PDK #1197): the sg13g2 deck has no check against an empty
# layout netlist, so a match also needs the top cell in the extracted netlist.
ext=""
[ -d "$run" ] && ext=$(find "$run" -maxdepth 1 -name '*_extracted.cir' | sort | head -1)
netlists=mismatch
if [ $said = match ] && [ -n "$ext" ] && grep -qi "^\.subckt $top\b" "$ext"; then
    netlists=match
fi
if [ $netlists = match ] && [ $ports_rc -eq 0 ]; then
    echo match > "$status"; echo "$top: LVS match, netlists and port order (${secs} s)"; exit 0
fi
echo mismatch > "$status"
if [ $ports_rc -ne 0 ]; then
    echo "$top: LVS MISMATCH in the port order: $(echo "$ports" | head -1)" >&2
    [ $netlists = match ] && exit 1
fi
case $said in
    match) echo "$top: LVS reported a match but $top is missing from the extracted netlist: mismatch" >&2; exit 1 ;;
    mismatch) echo "$top: LVS MISMATCH in the netlists (${secs} s), see ${log%.log}.lvsdb" >&2; exit 1 ;;
esac
echo "$top: LVS did not complete (run_lvs.py rc=$rc), see $out/$top.lvs.log" >&2; exit 3
