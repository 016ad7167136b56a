#!/usr/bin/env python3
"""Stand-in Liberty for jolt-warden, used by the flow only while the characterized
views/lib/jolt_warden_*.lib are missing.  Areas come from the LEF; timing is a rough
linear model (no characterization) so that yosys/OpenROAD/OpenSTA can run.
Usage: tmp_liberty.py <lef> <out.lib>   (writes under build/ only, never committed)."""
import re, sys

lef, out = sys.argv[1], sys.argv[2]
sizes = {m: (float(w), float(h)) for m, w, h in
         re.findall(r"MACRO (\S+)\s.*?SIZE ([\d.]+) BY ([\d.]+)", open(lef).read(), re.S)}

# cell: (inputs, {output: function}, kind, R kohm, intrinsic ns, dont_use)
COMB = {
    "jw_inv_1": ("A", {"Y": "!A"}, 8.0, 0.15),
    "jw_inv_2": ("A", {"Y": "!A"}, 4.0, 0.15),
    "jw_inv_4": ("A", {"Y": "!A"}, 2.0, 0.15),
    "jw_buf_2": ("A", {"X": "A"}, 4.0, 0.30),
    "jw_buf_4": ("A", {"X": "A"}, 2.0, 0.30),
    "jw_nand2_1": ("A B", {"Y": "!(A&B)"}, 10.0, 0.20),
    "jw_nor2_1": ("A B", {"Y": "!(A|B)"}, 14.0, 0.25),
    "jw_buf_1": ("A", {"X": "A"}, 8.0, 0.30),
    "jw_nand2_2": ("A B", {"Y": "!(A&B)"}, 5.0, 0.20),
    "jw_nor2_2": ("A B", {"Y": "!(A|B)"}, 7.0, 0.25),
    "jw_nand3_1": ("A B C", {"Y": "!(A&B&C)"}, 12.0, 0.25),
    "jw_nor3_1": ("A B C", {"Y": "!(A|B|C)"}, 20.0, 0.30),
    "jw_and2_1": ("A B", {"X": "A&B"}, 8.0, 0.40),
    "jw_or2_1": ("A B", {"X": "A|B"}, 8.0, 0.45),
    "jw_xor2_1": ("A B", {"X": "(A&!B)|(!A&B)"}, 14.0, 0.45),
    "jw_xnor2_1": ("A B", {"Y": "(A&B)|(!A&!B)"}, 14.0, 0.45),
    "jw_a21oi_1": ("A1 A2 B1", {"Y": "!((A1&A2)|B1)"}, 14.0, 0.30),
    "jw_o21ai_1": ("A1 A2 B1", {"Y": "!((A1|A2)&B1)"}, 14.0, 0.30),
    "jw_mux2_1": ("A0 A1 S", {"X": "(A0&!S)|(A1&S)"}, 8.0, 0.45),
    "jw_pclkbuf_1": ("A", {"X": "A"}, 4.0, 0.60),
    "jw_pnornand_1": ("A B", {"Y": "!(A|B)"}, 14.0, 0.60),
}
DONT_USE = {"jw_pclkbuf_1", "jw_pnornand_1", "jw_pdff_1", "jw_pdlat_1", "jw_tap"}
SLEW = "0.02, 2.0"
LOAD = "0.001, 0.1"

def table(kind, d0, r, scale=1.0):
    v = []
    for s in (0.02, 2.0):
        v.append(", ".join("%.4f" % ((d0 + 0.1 * s + r * c) * scale) for c in (0.001, 0.1)))
    return '        %s(tbl) { values("%s", "%s"); }\n' % (kind, v[0], v[1])

def arc(rel, d0, r, sense="", ttype=""):
    s = "      timing() {\n        related_pin : \"%s\";\n" % rel
    if sense: s += "        timing_sense : %s;\n" % sense
    if ttype: s += "        timing_type : %s;\n" % ttype
    for k in ("cell_rise", "cell_fall"): s += table(k, d0, r)
    for k in ("rise_transition", "fall_transition"): s += table(k, 0.05, 2.2 * r)
    return s + "      }\n"

def constraint(rel, ttype, val):
    s = "      timing() {\n        related_pin : \"%s\";\n        timing_type : %s;\n" % (rel, ttype)
    for k in ("rise_constraint", "fall_constraint"):
        s += '        %s(scalar) { values("%.3f"); }\n' % (k, val)
    return s + "      }\n"

def inpin(n, cap=0.003, clock=False):
    return "    pin(%s) { direction : input; capacitance : %.4f;%s }\n" % (
        n, cap, " clock : true;" if clock else "")

def head(c):
    w, h = sizes[c]
    s = "  cell(%s) {\n    area : %.4f;\n" % (c, w * h)
    if c in DONT_USE: s += "    dont_use : true;\n"
    return s + '    pg_pin(VDD) { voltage_name : VDD; pg_type : primary_power; }\n' \
               '    pg_pin(VSS) { voltage_name : VSS; pg_type : primary_ground; }\n'

L = ["library(jolt_warden_tmp) {\n",
     "  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n",
     "  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n",
     "  capacitive_load_unit(1, pf);\n  leakage_power_unit : \"1nW\";\n",
     "  nom_process : 1; nom_voltage : 3.3; nom_temperature : 25;\n",
     "  voltage_map(VDD, 3.3);\n  voltage_map(VSS, 0.0);\n",
     "  default_max_transition : 3.0;\n",
     "  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;\n",
     "  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;\n",
     "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;\n",
     "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;\n",
     "  lu_table_template(tbl) {\n    variable_1 : input_net_transition;\n"
     "    variable_2 : total_output_net_capacitance;\n"
     "    index_1(\"%s\");\n    index_2(\"%s\");\n  }\n" % (SLEW, LOAD)]

for c, (ins, outs, r, d0) in COMB.items():
    s = head(c) + "".join(inpin(i) for i in ins.split())
    for o, f in outs.items():
        s += "    pin(%s) {\n      direction : output;\n      function : \"%s\";\n      max_capacitance : 0.2;\n" % (o, f)
        for i in ins.split():
            sense = "negative_unate" if f.startswith("!") else "positive_unate"
            if c == "jw_mux2_1" and i == "S": sense = "non_unate"
            s += arc(i, d0, r, sense)
        s += "    }\n"
    L.append(s + "  }\n")

for c, pin, val in (("jw_tiehi", "L_HI", "1"), ("jw_tielo", "L_LO", "0")):
    L.append(head(c) + "    pin(%s) { direction : output; function : \"%s\"; }\n  }\n" % (pin, val))

for c in ("jw_fill_1", "jw_fill_2", "jw_fill_4", "jw_tap"):
    L.append(head(c).replace("  cell(%s) {\n" % c, "  cell(%s) {\n    dont_touch : true;\n" % c) + "  }\n")

def seq(c, latch, reset, clk, outs, d0):
    s = head(c) + inpin("D") + inpin(clk, clock=not latch)
    if reset: s += inpin("RESET_B")
    if latch:
        s += '    latch(IQ, IQN) { enable : "%s"; data_in : "D"; }\n' % clk
    else:
        s += '    ff(IQ, IQN) { clocked_on : "%s"; next_state : "D";%s }\n' % (
            clk, ' clear : "!RESET_B";' if reset else "")
    # constraints on D
    ctype = ("setup_falling", "hold_falling") if latch else ("setup_rising", "hold_rising")
    s = s.replace(inpin("D"), "    pin(D) {\n      direction : input; capacitance : 0.003;\n"
                  + constraint(clk, ctype[0], 0.4) + constraint(clk, ctype[1], 0.1) + "    }\n")
    if reset:
        s = s.replace(inpin("RESET_B"), "    pin(RESET_B) {\n      direction : input; capacitance : 0.003;\n"
                      + constraint(clk, "recovery_rising", 0.4) + constraint(clk, "removal_rising", 0.1) + "    }\n")
    for o in outs:
        f = "IQN" if o == "Q_N" else "IQ"
        s += "    pin(%s) {\n      direction : output;\n      function : \"%s\";\n      max_capacitance : 0.2;\n" % (o, f)
        s += arc(clk, d0, 8.0, "", "rising_edge")
        if latch: s += arc("D", d0 * 0.8, 8.0, "positive_unate" if o == "Q" else "negative_unate")
        if reset: s += arc("RESET_B", d0 * 0.8, 8.0, "positive_unate" if o == "Q" else "negative_unate",
                           "clear" if o == "Q" else "preset")
        s += "    }\n"
    return s + "  }\n"

L.append(seq("jw_dlhq_1", True, False, "GATE", ["Q"], 0.6))
L.append(seq("jw_pdlat_1", True, False, "GATE", ["Q", "Q_N"], 1.0))
L.append(seq("jw_dfrbp_1", False, True, "CLK", ["Q", "Q_N"], 0.8))
L.append(seq("jw_pdff_1", False, False, "CLK", ["Q", "Q_N"], 1.2))
L.append("}\n")
open(out, "w").write("".join(L))
