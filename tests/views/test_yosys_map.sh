#!/bin/sh
# yosys maps tests/cases/map_design.v onto the jolt-warden typ Liberty
# (dfflibmap onto jw_dfrbp_1, abc -liberty for the logic, hilomap onto the
# tie cells); no generic cell may remain and no dont_use cell may be used.
# The mapped netlist is then simulated with views/verilog/jolt_warden.v
# against the RTL (iverilog, random stimulus).
# Each call works in a folder of its own under build/tests/views/yosys_map/, removed when
# the test passes and named when it fails, so that two calls never share a file.
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
LIB=$ROOT/views/lib/jolt_warden_typ_3p30V_25C.lib
export TMPDIR=/tmp          # abc hangs with a long TMPDIR
[ -f "$LIB" ] || { echo "missing $LIB"; exit 1; }
mkdir -p "$ROOT/build/tests/views/yosys_map" || exit 1
OUT=$(mktemp -d "$ROOT/build/tests/views/yosys_map/run.XXXXXX") || exit 1
fail() { echo "test_yosys_map: FAIL ($1; files in $OUT)"; exit 1; }
cat > "$OUT/map.ys" <<YS
read_verilog $ROOT/tests/cases/map_design.v
synth -top jw_map_test -flatten
dfflibmap -liberty $LIB
abc -liberty $LIB
hilomap -singleton -hicell jw_tiehi L_HI -locell jw_tielo L_LO
opt_clean -purge
stat -liberty $LIB
select -assert-none t:\$_*
select -assert-none t:\$*
select -assert-min 4 t:jw_dfrbp_1
select -assert-none t:jw_p*
select -assert-none t:jw_fill* t:jw_tap
select -assert-min 1 t:jw_tiehi
select -assert-min 1 t:jw_tielo
write_verilog -noattr $OUT/mapped.v
YS
if ! yosys -q -l "$OUT/map.log" -s "$OUT/map.ys" > /dev/null 2>&1; then
    tail -30 "$OUT/map.log"; fail yosys
fi
sed -n '/^[0-9]*\. Printing statistics/,/Chip area/p' "$OUT/map.log" | grep -E 'jw_|Chip area'

# gate-level netlist vs RTL
sed 's/module jw_map_test/module jw_map_test_gl/' "$OUT/mapped.v" > "$OUT/mapped_gl.v"
cat > "$OUT/tb_map.v" <<'TB'
`timescale 1ns/1ps
module tb;
    reg clk = 0, rst_n = 0, en = 0, load = 0, sel = 0;
    reg [3:0] d = 0, a = 0, b = 0;
    wire [3:0] cnt_r, y_r, cnt_g, y_g;
    wire eq_r, eq_g, one_r, one_g, zero_r, zero_g;
    integer i, errors = 0;
    jw_map_test    r (.clk(clk), .rst_n(rst_n), .en(en), .load(load), .d(d), .a(a), .b(b),
                      .sel(sel), .cnt(cnt_r), .y(y_r), .eq(eq_r), .one(one_r), .zero(zero_r));
    jw_map_test_gl g (.clk(clk), .rst_n(rst_n), .en(en), .load(load), .d(d), .a(a), .b(b),
                      .sel(sel), .cnt(cnt_g), .y(y_g), .eq(eq_g), .one(one_g), .zero(zero_g));
    initial begin
        #5 rst_n = 1;
        for (i = 0; i < 400; i = i + 1) begin
            {en, load, sel, d, a, b} = $random;
            if (i % 97 == 50) rst_n = 0; else rst_n = 1;
            #5 clk = 1; #5 clk = 0;
            if ({cnt_r, y_r, eq_r, one_r, zero_r} !== {cnt_g, y_g, eq_g, one_g, zero_g}) begin
                errors = errors + 1;
                $display("FAIL %0d rtl %b %b %b gl %b %b %b", i, cnt_r, y_r, eq_r, cnt_g, y_g, eq_g);
            end
        end
        $display("mismatches %0d", errors);
        $finish;
    end
endmodule
TB
if ! iverilog -g2005 -o "$OUT/tb_map.vvp" "$ROOT/views/verilog/jolt_warden.v" \
        "$ROOT/tests/cases/map_design.v" "$OUT/mapped_gl.v" "$OUT/tb_map.v" 2> "$OUT/iverilog.log"; then
    cat "$OUT/iverilog.log"; fail iverilog
fi
res=$(vvp -n "$OUT/tb_map.vvp" | grep '^mismatches')
echo "$res"
[ "$res" = "mismatches 0" ] || fail simulation
rm -rf "$OUT"
echo "test_yosys_map: OK"
