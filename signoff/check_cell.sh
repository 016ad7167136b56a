#!/usr/bin/env bash
# check_cell.sh <cell> <gds> <outdir>
# Every check a cell's layout must pass, on any GDS given for it (a damaged copy included):
#   drc       kit DRC, extra rules on, no density (drc_cell.sh)
#   lvs       kit KLayout LVS against cells/<cell>.cdl, and its port order (lvs_cell.sh); a
#             device-less cell is compared in a row between two inverters (lvs_context.py), as
#             in `make lvs`
#   pins      netgen on a Magic extraction against the CDL, pins paired by name (pins_cell.sh)
#   extract   Magic R+C extraction (extract_cell.sh)
#   function  the extracted netlist against the Verilog model at mos_tt (tests/function)
# All steps run; exit 0 only when all pass, else the failed steps are named on stderr.
set -uo pipefail
[ $# -eq 3 ] || { echo "usage: $0 <cell> <gds> <outdir>" >&2; exit 2; }
cell=$1; out=$3
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
[ -f "$2" ] || { echo "check-cell: no GDS file $2" >&2; exit 2; }
cdl=$root/cells/$cell.cdl
[ -f "$cdl" ] || { echo "check-cell: $cell is not a library cell (no $cdl)" >&2; exit 2; }
gds=$(realpath "$2")
mkdir -p "$out"; out=$(realpath "$out")
failed=()
step() {    # step <name> <command...>: run, log, remember a failure
    local name=$1; shift
    if "$@" > "$out/$name.log" 2>&1; then
        echo "  pass  $name: $(tail -1 "$out/$name.log")"
    else
        # the message, and the detail a check indents under it (drc_cell.sh: the rules hit)
        echo "  FAIL  $name: $(grep -v '^ ' "$out/$name.log" | tail -2 | tr -s '\n' ' ')$(grep '^ ' "$out/$name.log" | head -4 | tr -s ' \n' ' ')"
        failed+=("$name")
    fi
}
echo "check-cell $cell ($2)"
step drc "$here/drc_cell.sh" "$gds" "$cell" "$out"
if grep -q '^mos' "$root/cells/$cell.cell"; then
    step lvs "$here/lvs_cell.sh" "$gds" "$cdl" "$cell" "$out"
    step pins "$here/pins_cell.sh" "$gds" "$cell" "$cdl" "$out"
else
    ctx=$out/ctx; mkdir -p "$ctx"
    klayout -b -r "$here/lvs_context.py" -rd gds_dir="$root/build/gds" -rd cell="$cell" \
        -rd gds="$gds" -rd out="$ctx" > "$out/ctx.log" 2>&1 \
        || { echo "check-cell: could not build the row context, see $out/ctx.log" >&2; exit 3; }
    step lvs "$here/lvs_cell.sh" "$ctx/ctx_$cell.gds" "$ctx/ctx_$cell.cdl" "ctx_$cell" "$out"
    step pins "$here/pins_cell.sh" "$ctx/ctx_$cell.gds" "ctx_$cell" "$ctx/ctx_$cell.cdl" "$out"
fi
step extract "$here/extract_cell.sh" "$gds" "$cell" "$out/extract"
if [ -s "$out/extract/$cell.spice" ]; then
    step function python3 "$root/tests/function/function.py" --cell "$cell" \
        --netlist "$out/extract/$cell.spice" --corner typ --out "$out/function"
else
    echo "  FAIL  function: no extracted netlist to simulate"; failed+=(function)
fi
if [ ${#failed[@]} -eq 0 ]; then
    echo "check-cell $cell: PASS"; exit 0
fi
echo "check-cell $cell: FAIL (${failed[*]})" >&2
exit 1
