"""Logical description of the jolt-warden cells (shared by the characterizer,
the Liberty writer, the Verilog generator and the view tests).

The cell list comes from the netlists (cells/*.cdl), the port order from the
.cell files (signoff/port_order.py); this table gives what a netlist cannot:
which ports are outputs, their functions (Liberty syntax), and the sequential
structure.
"""

import glob
import os
import re

# kind: comb | tie | phys | latch | flop
CELLS = {
    "jw_inv_1": dict(kind="comb", functions={"Y": "!A"}),
    "jw_inv_2": dict(kind="comb", functions={"Y": "!A"}),
    "jw_inv_4": dict(kind="comb", functions={"Y": "!A"}),
    "jw_buf_1": dict(kind="comb", functions={"X": "A"}),
    "jw_buf_2": dict(kind="comb", functions={"X": "A"}),
    "jw_buf_4": dict(kind="comb", functions={"X": "A"}),
    "jw_nand2_1": dict(kind="comb", functions={"Y": "!(A&B)"}),
    "jw_nand2_2": dict(kind="comb", functions={"Y": "!(A&B)"}),
    "jw_nand3_1": dict(kind="comb", functions={"Y": "!(A&B&C)"}),
    "jw_and2_1": dict(kind="comb", functions={"X": "A&B"}),
    "jw_nor2_1": dict(kind="comb", functions={"Y": "!(A|B)"}),
    "jw_nor2_2": dict(kind="comb", functions={"Y": "!(A|B)"}),
    "jw_nor3_1": dict(kind="comb", functions={"Y": "!(A|B|C)"}),
    "jw_or2_1": dict(kind="comb", functions={"X": "A|B"}),
    "jw_xor2_1": dict(kind="comb", functions={"X": "(A&!B)|(!A&B)"}),
    "jw_xnor2_1": dict(kind="comb", functions={"Y": "(A&B)|(!A&!B)"}),
    "jw_a21oi_1": dict(kind="comb", functions={"Y": "!((A1&A2)|B1)"}),
    "jw_o21ai_1": dict(kind="comb", functions={"Y": "!((A1|A2)&B1)"}),
    "jw_mux2_1": dict(kind="comb", functions={"X": "(A0&!S)|(A1&S)"}),
    "jw_tiehi": dict(kind="tie", functions={"L_HI": "1"}),
    "jw_tielo": dict(kind="tie", functions={"L_LO": "0"}),
    "jw_tap": dict(kind="phys", tap=True),
    "jw_fill_1": dict(kind="phys"),
    "jw_fill_2": dict(kind="phys"),
    "jw_fill_4": dict(kind="phys"),
    "jw_dlhq_1": dict(kind="latch", d="D", enable="GATE", q="Q", qn=None),
    "jw_dfrbp_1": dict(kind="flop", d="D", clk="CLK", clear_b="RESET_B",
                       q="Q", qn="Q_N"),
    # polymorphic cells: characterized and modelled with their normal
    # (above-brownout) function, never picked by synthesis
    "jw_pnornand_1": dict(kind="comb", functions={"Y": "!(A|B)"}, dont_use=True),
    "jw_pclkbuf_1": dict(kind="comb", functions={"X": "A"}, dont_use=True),
    "jw_pdlat_1": dict(kind="latch", d="D", enable="GATE", q="Q", qn="Q_N",
                       dont_use=True),
    "jw_pdff_1": dict(kind="flop", d="D", clk="CLK", clear_b=None, q="Q",
                      qn="Q_N", dont_use=True),
}

POWER = ("VDD", "VSS")


def outputs(cell):
    info = CELLS[cell]
    if info["kind"] in ("comb", "tie"):
        return list(info["functions"])
    if info["kind"] in ("latch", "flop"):
        return [p for p in (info["q"], info["qn"]) if p]
    return []


def functions(cell):
    """Output pin -> Liberty function string (sequential: IQ / IQN)."""
    info = CELLS[cell]
    if info["kind"] in ("comb", "tie"):
        return dict(info["functions"])
    if info["kind"] in ("latch", "flop"):
        f = {info["q"]: "IQ"}
        if info["qn"]:
            f[info["qn"]] = "IQN"
        return f
    return {}


def inputs_from_ports(cell, ports):
    outs = {o.upper() for o in outputs(cell)}
    return [p for p in ports if p.upper() not in outs and p.upper() not in POWER]


def netlist_cells(netlist_dir, ext):
    """Cells that have a netlist <dir>/<cell><ext>, sorted."""
    out = []
    for p in sorted(glob.glob(os.path.join(netlist_dir, "*" + ext))):
        out.append(os.path.basename(p)[: -len(ext)])
    return out


def eval_function(expr, values):
    """Evaluate a Liberty boolean expression with pin values {pin: 0/1}."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    py = re.sub(r"(?<![A-Za-z_0-9])1(?![A-Za-z_0-9])", " True ", py)
    py = re.sub(r"(?<![A-Za-z_0-9])0(?![A-Za-z_0-9])", " False ", py)
    return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))


def function_pins(expr):
    return sorted(set(re.findall(r"[A-Za-z_][A-Za-z_0-9]*", expr)))
