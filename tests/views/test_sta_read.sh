#!/bin/sh
# OpenSTA reads every jolt-warden Liberty (the committed views/lib files, or the files
# given as arguments) without a warning or an error, and each library holds every cell
# that has a netlist in cells/*.cdl.
#   test_sta_read.sh [--out DIR] [lib...]
# Each call writes its Tcl scripts, power netlists and OpenSTA logs into a folder of its own,
# so that calls running at the same time (check-lib-all's corners, views-test, the Liberty
# faults of make faults, all naming the same library headers) share no file: DIR when given
# (the caller's own folder), else a new folder under build/tests/views/sta_read/, removed when
# every library passed and named when one failed.
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
if [ "${1:-}" = --out ]; then
    [ $# -ge 2 ] || { echo "usage: $0 [--out DIR] [lib...]" >&2; exit 2; }
    OUT=$2; shift 2
    mkdir -p "$OUT" || exit 2
    own=0
else
    mkdir -p "$ROOT/build/tests/views/sta_read" || exit 2
    OUT=$(mktemp -d "$ROOT/build/tests/views/sta_read/run.XXXXXX") || exit 2
    own=1
fi
fail=0
n=0
[ $# -gt 0 ] || set -- "$ROOT"/views/lib/jolt_warden_typ_3p30V_25C.lib \
                       "$ROOT"/views/lib/jolt_warden_slow_3p00V_125C.lib \
                       "$ROOT"/views/lib/jolt_warden_fast_3p60V_m40C.lib
for lib in "$@"; do
    if [ ! -f "$lib" ]; then
        echo "missing $lib"; fail=1; continue
    fi
    lib=$(realpath "$lib")
    # OpenSTA names the library by its header, not by its file
    name=$(sed -n 's/^ *library *( *"\{0,1\}\([A-Za-z0-9_]*\)"\{0,1\} *).*/\1/p' "$lib" | head -1)
    if [ -z "$name" ]; then
        echo "FAIL $lib: no library ( name ) header"; fail=1; continue
    fi
    # numbered too: two files given to one call may carry the same header
    base=$OUT/$((n + 1))_$name
    tcl=$base.sta.tcl
    python3 "$ROOT/tests/views/power_netlist.py" "$lib" > "$base.power.v" || fail=1
    {
        echo "read_liberty $lib"
        for c in "$ROOT"/cells/*.cdl; do
            cell=$(basename "$c" .cdl)
            echo "if {[get_lib_cells -quiet $name/$cell] == {}} { puts \"MISSING $cell\" }"
        done
        echo "puts \"cells [llength [get_lib_cells $name/*]]\""
        # a small netlist of every cell with pins, powered: OpenSTA must read the
        # internal-power tables (a power template with a timing variable crashes it here)
        echo "read_verilog $base.power.v"
        echo "link_design jw_power_check"
        echo "create_clock -name clk -period 40 [get_ports clk]"
        echo "report_power"
        echo "exit"
    } > "$tcl"
    log=$base.sta.log
    sta -no_init -no_splash -exit "$tcl" > "$log" 2>&1
    rc=$?
    if [ $rc -ne 0 ] || grep -qiE "warning|error|MISSING" "$log"; then
        echo "FAIL $name (rc $rc):"; cat "$log"; fail=1
    else
        echo "ok   $name: $(grep '^cells' "$log")"
    fi
    n=$((n + 1))
done
if [ $fail -eq 0 ]; then
    echo "test_sta_read: OK ($n libraries)"
    [ $own -eq 0 ] || rm -rf "$OUT"
else
    echo "test_sta_read: FAIL (scripts and logs in $OUT)"
fi
exit $fail
