#!/usr/bin/env bash
# check_tamper.sh <cell> <netlist> <outdir>: `make check-tamper`.
#   brownout  run.py check: ramp and dip at the typ corner of docs/specification.md (section 4:
#             mos_tt 25 C; data kept above VB, Q=Q_N=1 below it, recovery to Q=0; clock
#             buffer: X held at 0 below VB; limits of section 7)
#   function  the netlist against the Verilog model above VB, typ corner (tests/function)
# Both run; exit 0 only when both pass, else the failed ones are named on stderr.
set -uo pipefail
[ $# -eq 3 ] || { echo "usage: $0 <jw_pdlat_1|jw_pdff_1|jw_pclkbuf_1> <netlist> <outdir>" >&2; exit 2; }
cell=$1; out=$3
case $cell in jw_pdlat_1|jw_pdff_1|jw_pclkbuf_1) ;;
    *) echo "check-tamper: CELL must be jw_pdlat_1, jw_pdff_1 or jw_pclkbuf_1, not '$cell'" >&2; exit 2 ;; esac
[ -f "$2" ] || { echo "check-tamper: no netlist file $2" >&2; exit 2; }
net=$(realpath "$2")
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
mkdir -p "$out"; out=$(realpath "$out")
failed=()
echo "check-tamper $cell ($2)"
if python3 "$here/run.py" check --cell "$cell" --netlist "$cell=$net" --jobs 2 > "$out/brownout.log" 2>&1; then
    echo "  pass  brownout: ramp and dip at the typ corner ($(python3 "$root/signoff/spec.py" corner typ model) $(python3 "$root/signoff/spec.py" corner typ temp) C)"
else
    echo "  FAIL  brownout: $(grep -E '^FAIL|Error|error' "$out/brownout.log" | head -3 | tr -s '\n' ';')"
    failed+=(brownout)
fi
if python3 "$root/tests/function/function.py" --cell "$cell" --netlist "$net" --corner typ \
        --out "$out/function" > "$out/function.log" 2>&1; then
    echo "  pass  function: $(tail -1 "$out/function.log")"
else
    echo "  FAIL  function: $(tail -2 "$out/function.log" | tr -s '\n' ' ')"
    failed+=(function)
fi
if [ ${#failed[@]} -eq 0 ]; then
    echo "check-tamper $cell: PASS"; exit 0
fi
echo "check-tamper $cell: FAIL (${failed[*]})" >&2
exit 1
