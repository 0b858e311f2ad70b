"""Verilog models of APRON's cells, made from the committed Liberty file and
the specification.

usage: verilog.py            write verilog/apron.v from the typical-corner
                             Liberty file (spec [corners.typical] liberty)
       verilog.py --check    gate "verilog" on the committed verilog/apron.v
       options: --lib FILE (Liberty), --verilog FILE (model file)

Every cell module has its signal ports in the order of its .SUBCKT line in
cdl/apron.cdl (output first, as in the kit); power is implicit.
  * Logic cells (spec [library] logic_cells): a gate primitive or assign for
    the Liberty function, and a specify block with one (in => out) =
    (rise, fall) path per Liberty timing arc. The delays are the Liberty
    cell_rise and cell_fall of the typical corner at the table point
    index_1[POINT[0]] x index_2[POINT[1]] (input transition x load), printed
    in ns with 3 decimals under `timescale 1ns/1ps.
  * Tie cells (tie_cells): `assign <out> = 1'b1;` (or 1'b0) from the
    constant of spec [library.functions]; an empty specify block (a tie
    cell has no timing arc).
  * Latch cells (latch_cells): a positive-enable D latch from spec
    [library.latches] (`always @* if (<enable>) <output> <= <data>;`: the
    output follows the data while the enable is 1 and holds while it is 0),
    and a specify block from the typical Liberty file: (D => Q) from the
    combinational arc and (posedge G => (Q +: D)) from the rising_edge arc
    at the same table point as the logic cells; $setup(posedge D, negedge
    G, .) and $setup(negedge D, ...) from setup_falling rise_constraint and
    fall_constraint, $hold(negedge G, posedge D, .) and $hold(negedge G,
    negedge D, .) from hold_falling, $width(posedge G, .) from
    min_pulse_width: each the greatest value of its table (the worst over
    the characterised transitions, constraint_limit()), and 0 where that is
    negative (a Verilog timing check's limit is not negative).
  * Flip-flop cells (flop_cells): a positive-edge D flip-flop with an
    active-low asynchronous reset from spec [library.flops] (`always
    @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 1'b0; else Q <=
    D;`), and a specify block from the typical Liberty file:
    (posedge CLK => (Q +: D)) from the rising_edge arc and
    (negedge RESET_B => (Q +: 1'b0)) from the clear arc (its cell_fall as
    both delays: Q only falls on that path), at the same table point as
    the logic cells; these are the paths that OpenSTA's write_sdf names
    IOPATH CLK Q and IOPATH RESET_B Q, and Icarus (-gspecify) annotates
    them from such an SDF file (seen on 2026-12-17 with typ values in the
    triples: Icarus reads the typ value only, so the SDF must be written
    with `write_sdf -include_typ`). $setup(posedge D, posedge CLK, .),
    $setup(negedge D, ...), $hold(posedge CLK, posedge D, .),
    $hold(posedge CLK, negedge D, .) from setup_rising and hold_rising,
    $recovery(posedge RESET_B, posedge CLK, .) and $removal(...) from
    recovery_rising and removal_rising, $width(posedge CLK, .) and
    $width(negedge CLK, .) from CLK's min_pulse_width rise_constraint and
    fall_constraint, $width(negedge RESET_B, .) from RESET_B's: each
    constraint_limit() of its table, as the latches'.
  * Tap and fill cells: empty modules without ports, as the kit writes its
    fill cells.

--check gives a judged FAIL, naming the module and the port, path, vector
or sample, when: the models' time unit is not the Liberty file's
(time_unit_problems(): not exactly one `timescale before the first module,
its unit not the Liberty time_unit, or its precision coarser than the
delays' last printed digit; the specify numbers are the Liberty's, read in
the `timescale unit, IEEE 1364 19.8); the timed testbench
(timed_testbench(), Icarus with -gspecify, the testbench in its own
`timescale 1ns/1fs) finds an output edge whose delay after its input edge
differs from the Liberty's (unrounded, times time_unit) by more than
DELAY_TOL_NS, or an output that does not reach the edge's level; a cell
module is missing or extra; a module's port order or
a port's direction differs from cdl/apron.cdl; a Liberty arc has no specify
path, or a path has no Liberty arc; a specify delay is not the Liberty
value printed with 3 decimals; a latch's timing check is missing, extra or
not its table's constraint_limit(); a tie cell's Liberty function is not the specification's
constant; a latch module's statement is not the specification's latch; the
file differs from the one this script makes (the first differing line is
named); or the function testbench finds a mismatch in vvp. The testbench
runs every input vector of each logic cell (expected outputs from the
Liberty function), reads each tie cell's output (expected: the
specification's constant) and drives each latch through LATCH_SEQUENCE
(expected: the specification's latch behaviour, computed here, not by the
model) and each flip-flop through FLOP_SEQUENCE (expected: the
specification's flip-flop behaviour, flop_expected, computed here).
It cannot run (GateError) when: the Liberty file or the model file is
missing, empty or cannot be parsed (a statement or text outside a module
that the reader does not understand, a specify without endspecify, a
truncated file); a library cell is not in the Liberty file; the
specification's function or latch entry of a cell is missing or does not
fit the cell's CDL ports; iverilog or vvp is missing, cannot compile the
file or fails; the testbench's output cannot be read; or there is nothing
to judge (no library cell, no logic cell).
"""
import argparse
import re
import sys
from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "char"))
import cellinfo  # noqa: E402
import liberty as lb  # noqa: E402
from common import ROOT, GateError, greatest, main_wrapper, require_file, require_tool, run, run_dir, spec  # noqa: E402

VERILOG = ROOT / "verilog" / "apron.v"
POINT = (1, 1)      # (index_1 position, index_2 position) of the specify delays
DECIMALS = 3
DELAY_TOL_NS = 0.0011   # timed testbench: the printed delay rounds by <= 0.5 ps, Icarus to the 1 ps precision by <= 0.5 ps

# The function testbench's latch sequence: (enable, data) per step of
# LATCH_STEP_NS, one input changing per step. It covers transparency (the
# data changes while the enable is 1 and the output follows), hold (the
# enable falls and the output keeps its value), and the data changing during
# hold (the output must not follow), for both stored values, and a write
# after hold. flow/sim_logic.py drives the extracted latches through the
# same sequence.
LATCH_SEQUENCE = [
    (1, 0),   # 0  transparent, write 0 (the starting state)
    (1, 1),   # 1  transparent: Q follows D to 1
    (1, 0),   # 2  transparent: Q follows D to 0
    (1, 1),   # 3  transparent: Q follows D to 1
    (0, 1),   # 4  enable falls: hold 1
    (0, 0),   # 5  D falls during hold: Q keeps 1
    (0, 1),   # 6  D rises during hold: Q keeps 1
    (0, 0),   # 7  D falls during hold: Q keeps 1
    (1, 0),   # 8  enable rises: Q follows D to 0
    (0, 0),   # 9  enable falls: hold 0
    (0, 1),   # 10 D rises during hold: Q keeps 0
    (0, 0),   # 11 D falls during hold: Q keeps 0
    (0, 1),   # 12 D rises during hold: Q keeps 0
    (1, 1),   # 13 enable rises: Q follows D to 1
    (1, 0),   # 14 transparent: Q follows D to 0
    (0, 0),   # 15 enable falls: hold 0
]
LATCH_STEP_NS = 20.0

# The function testbench's flip-flop sequence: (clock, data, reset_b) per
# step of FLOP_STEP_NS, one input changing per step. Reset is asserted from
# t = 0 (while the clock is 0, D changing under it) and released at step 2;
# both D values are captured at rising clock edges; D changes while the
# clock is 1 and while it is 0 without Q following; reset is asserted while
# the clock is 1 (step 12) and while it is 0 (step 17), released in both
# phases, and a rising clock edge during reset (step 18) leaves Q at 0.
# flow/sim_logic.py drives the extracted flip-flops through the same
# sequence.
FLOP_SEQUENCE = [
    (0, 0, 0),  # 0  reset asserted, clock 0: Q = 0
    (0, 1, 0),  # 1  D rises during reset: Q stays 0
    (0, 1, 1),  # 2  reset released while the clock is 0: Q stays 0
    (1, 1, 1),  # 3  clock rises: Q takes D = 1
    (1, 0, 1),  # 4  D falls while the clock is 1: Q keeps 1
    (0, 0, 1),  # 5  clock falls: Q keeps 1
    (1, 0, 1),  # 6  clock rises: Q takes D = 0
    (1, 1, 1),  # 7  D rises while the clock is 1: Q keeps 0
    (0, 1, 1),  # 8  clock falls: Q keeps 0
    (0, 0, 1),  # 9  D falls while the clock is 0: Q keeps 0
    (0, 1, 1),  # 10 D rises while the clock is 0: Q keeps 0
    (1, 1, 1),  # 11 clock rises: Q takes D = 1
    (1, 1, 0),  # 12 reset asserted while the clock is 1: Q = 0
    (1, 1, 1),  # 13 reset released while the clock is 1: Q stays 0 (no edge)
    (0, 1, 1),  # 14 clock falls: Q keeps 0
    (1, 1, 1),  # 15 clock rises: Q takes D = 1
    (0, 1, 1),  # 16 clock falls: Q keeps 1
    (0, 1, 0),  # 17 reset asserted while the clock is 0: Q = 0
    (1, 1, 0),  # 18 clock rises during reset: Q stays 0
    (0, 1, 0),  # 19 clock falls during reset: Q stays 0
    (0, 1, 1),  # 20 reset released while the clock is 0: Q stays 0
    (1, 1, 1),  # 21 clock rises: Q takes D = 1
    (1, 0, 1),  # 22 D falls while the clock is 1: Q keeps 1
    (0, 0, 1),  # 23 clock falls: Q keeps 1
    (1, 0, 1),  # 24 clock rises: Q takes D = 0
]
FLOP_STEP_NS = 20.0


def latch_expected(seq=None):
    """The specification's latch behaviour on a sequence [(enable, data)]:
    the output at the end of each step (the data while the enable is 1, the
    last value while it is 0; None before the first write). Computed here,
    never from the model."""
    q, out = None, []
    for en, d in (LATCH_SEQUENCE if seq is None else seq):
        if en not in (0, 1) or d not in (0, 1):
            raise GateError(f"latch sequence step ({en}, {d}) is not 0/1")
        if en == 1:
            q = d
        out.append(q)
    return out


def flop_expected(seq=None):
    """The specification's flip-flop behaviour on a sequence [(clock, data,
    reset_b)]: the output at the end of each step (0 while reset_b is 0; at
    a step whose clock rises from the previous step's 0, the data; else the
    last value; None before the first write). Computed here, never from the
    model."""
    seq = FLOP_SEQUENCE if seq is None else seq
    q, out, prev = None, [], None
    for k, st in enumerate(seq):
        if len(st) != 3 or any(x not in (0, 1) for x in st):
            raise GateError(f"flip-flop sequence step {k} {st!r} is not (clock, data, reset_b) in 0/1")
        clk, d, rb = st
        if rb == 0:
            q = 0
        elif prev == 0 and clk == 1:
            q = d
        prev = clk
        out.append(q)
    return out


def typical_liberty():
    return ROOT / spec()["corners"]["typical"]["liberty"]


def vexpr(expr):
    """A Liberty function as a Verilog expression (!, &, *, |, +, ^, parentheses)."""
    if "'" in expr:
        raise GateError(f"function {expr!r}: postfix ' is not translated")
    e = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    if re.search(r"[A-Za-z0-9_)]\s+[A-Za-z_(~]", e):
        raise GateError(f"function {expr!r}: implicit AND is not translated")
    return e


def point_text(t):
    i, j = POINT
    return f"index_1[{i}] = {t.index_1[i]:g} ns input transition x index_2[{j}] = {t.index_2[j]:g} pF load"


def fmt_delay(x):
    return f"{x:.{DECIMALS}f}"


def tie_constant(cell, s=None):
    """(output pin, 0|1) of a tie cell from spec [library.functions]; the
    entry must be one output pin, the cell's only CDL signal port, held at
    the constant "0" or "1"."""
    s = s or spec()
    f = s["library"].get("functions", {}).get(cell)
    if not f or len(f) != 1:
        raise GateError(f"{cell}: spec [library.functions] must give one output of the tie cell, found {f!r}")
    (pin, expr), = f.items()
    if str(expr).strip() not in ("0", "1"):
        raise GateError(f"{cell}: tie function {pin} = {expr!r} is not the constant 0 or 1")
    sig = cellinfo.signal_ports(cell)
    if sig != [(pin, "output")]:
        raise GateError(f"{cell}: CDL signal ports {sig}, the specification's tie output is {pin}")
    return pin, int(str(expr).strip())


latch_entry = cellinfo.latch_entry
flop_entry = cellinfo.flop_entry


def flop_statement(e):
    return (f"always @(posedge {e['clock']} or negedge {e['reset_b']}) if (!{e['reset_b']}) {e['output']} <= 1'b0; "
            f"else {e['output']} <= {e['data']};")


def latch_statement(e):
    return f"always @* if ({e['enable']}) {e['output']} <= {e['data']};"


def cell_kind(cell, s=None):
    """logic, tie, latch, flop, tap or fill (spec [library])."""
    lib = (s or spec())["library"]
    if cell in lib["logic_cells"]:
        return "logic"
    if cell in lib.get("tie_cells", []):
        return "tie"
    if cell in lib.get("latch_cells", []):
        return "latch"
    if cell in lib.get("flop_cells", []):
        return "flop"
    if cell == lib["tap_cell"]:
        return "tap"
    if cell in lib["fill_cells"]:
        return "fill"
    raise GateError(f"{cell}: not in any cell list of spec [library]")


def constraint_limit(group):
    """A Verilog timing-check limit from a Liberty constraint table (1-D or
    2-D): its greatest value, and 0 if that is negative."""
    vals = group.complexes("values")
    if len(vals) != 1:
        raise GateError(f"{group.type}: expected one values()")
    return max(0.0, greatest(x for r in vals[0].args for x in lb.numbers(r)))


def latch_checks(cg, e):
    """[(check, (args...), limit text)] of a latch from its Liberty cell
    group: setup and hold of data to the enable's falling edge (both data
    edges), and the enable's high pulse width."""
    d, g = e["data"], e["enable"]
    pins = lb.pins(cg)
    out = []
    for ttype, check in (("setup_falling", "setup"), ("hold_falling", "hold")):
        ts = [t for t in pins[d].groups("timing") if t.attrs().get("timing_type") == ttype]
        if len(ts) != 1:
            raise GateError(f"{cg.args[0]}: pin {d} has {len(ts)} {ttype} groups")
        for tname, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            lim = fmt_delay(constraint_limit(ts[0].group(tname)))
            if check == "setup":
                out.append(("setup", (f"{edge} {d}", f"negedge {g}"), lim))
            else:
                out.append(("hold", (f"negedge {g}", f"{edge} {d}"), lim))
    ts = [t for t in pins[g].groups("timing") if t.attrs().get("timing_type") == "min_pulse_width"]
    if len(ts) != 1:
        raise GateError(f"{cg.args[0]}: pin {g} has {len(ts)} min_pulse_width groups")
    out.append(("width", (f"posedge {g}",), fmt_delay(constraint_limit(ts[0].group("rise_constraint")))))
    return out


def _timing_groups(cg, pin, ttype, related=None):
    pins = lb.pins(cg)
    if pin not in pins:
        raise GateError(f"{cg.args[0]}: Liberty has no pin {pin}")
    return [t for t in pins[pin].groups("timing") if t.attrs().get("timing_type") == ttype
            and (related is None or t.attrs().get("related_pin") == related)]


def flop_checks(cg, e):
    """[(check, (args...), limit text)] of a flip-flop from its Liberty cell
    group: setup and hold of data to the clock's rising edge (both data
    edges), recovery and removal of reset_b's rising edge to the clock's
    rising edge, the clock's high and low pulse widths and reset_b's low
    pulse width."""
    d, ck, rb = e["data"], e["clock"], e["reset_b"]
    out = []
    for pin, ttype, check, tables in (
            (d, "setup_rising", "setup", (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))),
            (d, "hold_rising", "hold", (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))),
            (rb, "recovery_rising", "recovery", (("rise_constraint", "posedge"),)),
            (rb, "removal_rising", "removal", (("rise_constraint", "posedge"),))):
        ts = _timing_groups(cg, pin, ttype, ck)
        if len(ts) != 1:
            raise GateError(f"{cg.args[0]}: pin {pin} has {len(ts)} {ttype} groups related to {ck}")
        for tname, edge in tables:
            lim = fmt_delay(constraint_limit(ts[0].group(tname)))
            args = (f"posedge {ck}", f"{edge} {pin}") if check == "hold" else (f"{edge} {pin}", f"posedge {ck}")
            out.append((check, args, lim))
    for pin, tables in ((ck, (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))),
                        (rb, (("fall_constraint", "negedge"),))):
        ts = _timing_groups(cg, pin, "min_pulse_width", pin)
        if len(ts) != 1:
            raise GateError(f"{cg.args[0]}: pin {pin} has {len(ts)} min_pulse_width groups")
        for tname, edge in tables:
            out.append(("width", (f"{edge} {pin}",), fmt_delay(constraint_limit(ts[0].group(tname)))))
    return out


def flop_specify(cg, e):
    """(specify lines, point text) of a flip-flop from its Liberty cell group."""
    d, ck, rb, q = e["data"], e["clock"], e["reset_b"], e["output"]
    i, j = POINT
    tc = _timing_groups(cg, q, "rising_edge", ck)
    tr = _timing_groups(cg, q, "clear", rb)
    if len(tc) != 1 or len(tr) != 1:
        raise GateError(f"{cg.args[0]}: pin {q} needs one rising_edge timing group related to {ck} and one clear "
                        f"group related to {rb}, found {len(tc)} and {len(tr)}")
    cr, cf = lb.table(tc[0].group("cell_rise")), lb.table(tc[0].group("cell_fall"))
    rf = fmt_delay(lb.table(tr[0].group("cell_fall")).at(i, j))
    lines = [f"    (posedge {ck} => ({q} +: {d})) = ({fmt_delay(cr.at(i, j))}, {fmt_delay(cf.at(i, j))});",
             f"    (negedge {rb} => ({q} +: 1'b0)) = ({rf}, {rf});"]
    for check, args, lim in flop_checks(cg, e):
        lines.append(f"    ${check}({', '.join(args)}, {lim});")
    return lines, point_text(cr)


def latch_specify(cg, e):
    """(specify lines, point text) of a latch from its Liberty cell group."""
    d, g, q = e["data"], e["enable"], e["output"]
    pins = lb.pins(cg)
    if q not in pins:
        raise GateError(f"{cg.args[0]}: Liberty has no pin {q}")
    lines, txt = [], None
    i, j = POINT
    for rel, ttype in ((d, "combinational"), (g, "rising_edge")):
        ts = [t for t in pins[q].groups("timing") if t.attrs().get("related_pin") == rel]
        if len(ts) != 1 or ts[0].attrs().get("timing_type") != ttype:
            raise GateError(f"{cg.args[0]}: pin {q} needs one {ttype} timing group related to {rel}")
        cr, cf = lb.table(ts[0].group("cell_rise")), lb.table(ts[0].group("cell_fall"))
        txt = point_text(cr)
        r_, f_ = fmt_delay(cr.at(i, j)), fmt_delay(cf.at(i, j))
        lines.append(f"    ({rel} => {q}) = ({r_}, {f_});" if ttype == "combinational"
                     else f"    (posedge {rel} => ({q} +: {d})) = ({r_}, {f_});")
    for check, args, lim in latch_checks(cg, e):
        lines.append(f"    ${check}({', '.join(args)}, {lim});")
    return lines, txt


def generate(lib_path=None):
    """Text of verilog/apron.v from a Liberty file and the specification."""
    lib_path = Path(lib_path) if lib_path else typical_liberty()
    lib = lb.parse(lib_path)
    cells = lb.cells(lib)
    s = spec()
    head = None
    body = []
    for cell in s["library"]["cells"]:
        kind = cell_kind(cell, s)
        sig = cellinfo.signal_ports(cell)
        if cell not in cells:
            raise GateError(f"{lib_path.name}: cell {cell} missing")
        body += ["", "`celldefine"]
        if kind in ("tap", "fill"):
            if sig:
                raise GateError(f"{cell}: a physical cell with signal ports {sig}")
            body += [f"// {cell}: {kind} cell, no function and no ports",
                     f"module {cell} ();", "", "  specify", "  endspecify", "", "endmodule", "`endcelldefine"]
            continue
        names = [p for p, _ in sig]
        if kind == "tie":
            pin, val = tie_constant(cell, s)
            body += [f"// {cell}: tie cell, {pin} held at {val} (spec [library.functions]); no timing arc",
                     f"module {cell} ({', '.join(names)});", f"  output {pin};", "",
                     f"  assign {pin} = 1'b{val};", "", "  specify", "  endspecify", "", "endmodule", "`endcelldefine"]
            continue
        if kind in ("latch", "flop"):
            e = latch_entry(cell, s) if kind == "latch" else flop_entry(cell, s)
            if kind == "latch":
                body += [f"// {cell}: D latch, positive enable (spec [library.latches]): {e['output']} follows "
                         f"{e['data']}", f"// while {e['enable']} = 1 and holds while {e['enable']} = 0."]
                statement, lines, txt = latch_statement(e), *latch_specify(cells[cell], e)
            else:
                body += [f"// {cell}: D flip-flop, positive edge, active-low asynchronous reset (spec "
                         "[library.flops]):", f"// {e['output']} takes {e['data']} at {e['clock']} rising; "
                         f"{e['output']} = 0 while {e['reset_b']} = 0."]
                statement, lines, txt = flop_statement(e), *flop_specify(cells[cell], e)
            body += [f"module {cell} ({', '.join(names)});"] + [f"  {d} {p};" for p, d in sig]
            body += [f"  reg {e['output']};", "", f"  {statement}", "", "  specify"]
            if head is None:
                head = txt
            elif head != txt:
                raise GateError(f"{cell}: table indices differ between cells")
            body += lines + ["  endspecify", "", "endmodule", "`endcelldefine"]
            continue
        cg = cells[cell]
        pins = lb.pins(cg)
        if sorted(names) != sorted(pins):
            raise GateError(f"{cell}: Liberty pins {sorted(pins)}, CDL ports {names}")
        body.append(f"module {cell} ({', '.join(names)});")
        for p, d in sig:
            body.append(f"  {d} {p};")
        body.append("")
        for p, d in sig:
            if d != "output":
                continue
            f = pins[p].attr("function")
            m = re.fullmatch(r"\s*(!?)\s*\(?\s*([A-Za-z_]\w*)\s*\)?\s*", f)
            if m:
                body.append(f"  {'not' if m.group(1) else 'buf'} ({p}, {m.group(2)});")
            else:
                body.append(f"  assign {p} = {vexpr(f)};")
        body += ["", "  specify"]
        for p, d in sig:
            if d != "output":
                continue
            for t in pins[p].groups("timing"):
                rp = t.attr("related_pin")
                cr = lb.table(t.group("cell_rise"))
                cf = lb.table(t.group("cell_fall"))
                if cr.index_1 != cf.index_1 or cr.index_2 != cf.index_2:
                    raise GateError(f"{cell}: cell_rise and cell_fall indices differ")
                txt = point_text(cr)
                if head is None:
                    head = txt
                elif head != txt:
                    raise GateError(f"{cell}: table indices differ between cells")
                i, j = POINT
                body.append(f"    ({rp} => {p}) = ({fmt_delay(cr.at(i, j))}, {fmt_delay(cf.at(i, j))});")
        body += ["  endspecify", "", "endmodule", "`endcelldefine"]
    if head is None:
        raise GateError("no timing arc in the Liberty file")
    top = ["// APRON cell models (Verilog), made by: $PYTHON_EXE flow/verilog.py",
           f"// from the typical corner's Liberty file (library {lib.args[0]}) and spec/apron.toml.",
           "// Ports: signal ports in the order of cdl/apron.cdl; power is implicit.",
           "// Specify delays (rise, fall) in ns: Liberty cell_rise and cell_fall of the",
           f"// typical corner at {head}.",
           "// Tie cells: constant outputs (spec [library.functions]); no timing arcs.",
           "// Latch cells (spec [library.latches]): positive-enable D latches; (D => Q) and",
           "// (posedge G => (Q +: D)) delays at the same point; $setup, $hold and $width limits",
           "// in ns: the greatest value of each Liberty constraint table, 0 if negative.",
           "// Flip-flop cells (spec [library.flops]): positive-edge D flip-flops with an",
           "// active-low asynchronous reset; (posedge CLK => (Q +: D)) and (negedge RESET_B =>",
           "// (Q +: 1'b0)) delays at the same point (the clear arc's cell_fall twice: Q only",
           "// falls on that path); $setup, $hold, $recovery, $removal and $width limits as the",
           "// latches'.",
           "`timescale 1ns/1ps"]
    return "\n".join(top + body) + "\n"


# ---- reading a model file ------------------------------------------------------

_MOD = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)^\s*endmodule\b", re.S | re.M)
_PATH = re.compile(r"\(\s*((?:posedge\s+|negedge\s+)?\w+)\s*=>\s*(?:\(\s*(\w+)\s*\+:\s*(?:\w+|1'b[01])\s*\)|(\w+))\s*\)"
                   r"\s*=\s*\(\s*([^,()\s]+)\s*,\s*([^,()\s]+)\s*\)\s*;")
_CHECK = re.compile(r"\$(setup|hold|recovery|removal|width)\s*\(([^;]*)\)\s*;")


_OUTSIDE = re.compile(r"^\s*(`timescale\s+\S+\s*/\s*\S+|`celldefine|`endcelldefine)?\s*$")
_LATCH = re.compile(r"always\s*@\s*\*\s*if\s*\(\s*(\w+)\s*\)\s*(\w+)\s*<=\s*(\w+)")
_FLOP = re.compile(r"always\s*@\s*\(\s*(posedge|negedge)\s+(\w+)\s+or\s+(posedge|negedge)\s+(\w+)\s*\)\s*"
                   r"if\s*\(\s*(!?)\s*(\w+)\s*\)\s*(\w+)\s*<=\s*1'b([01])")
_FLOP_ELSE = re.compile(r"else\s+(\w+)\s*<=\s*(\w+)")
_ASSIGN = re.compile(r"assign\s+(\w+)\s*=\s*([^;]+)")
_STATEMENTS = [
    re.compile(r"(input|output|inout|wire|reg)\s+\w+(\s*,\s*\w+)*"),
    re.compile(r"(not|buf|and|or|nand|nor|xor|xnor)(\s+\w+)?\s*\(\s*\w+(\s*,\s*\w+)+\s*\)"),
    _ASSIGN,
    _LATCH,
    _FLOP,
    _FLOP_ELSE,
]


def _statements(body):
    """The statements of a module body outside its specify blocks."""
    rest = re.sub(r"\bspecify\b.*?\bendspecify\b", ";", body, flags=re.S)
    return [" ".join(x.split()) for x in rest.split(";") if x.strip()]


def _check_body(fname, name, body):
    """Every statement of a module body (specify blocks taken out) must be a
    declaration, a gate primitive, an assign or the latch statement
    `always @* if (E) Q <= D`; else GateError."""
    if len(re.findall(r"\bspecify\b", body)) != len(re.findall(r"\bendspecify\b", body)):
        raise GateError(f"{fname}: module {name}: specify without its endspecify (or the reverse)")
    for st in _statements(body):
        if not any(r.fullmatch(st) for r in _STATEMENTS):
            raise GateError(f"{fname}: module {name}: statement not understood: {st[:120]!r}")


def read_models(path):
    """{module: {"ports": [...], "inputs": [...], "outputs": [...], "regs":
    [...], "assigns": [(lhs, rhs)], "latches": [(enable, output, data)],
    "specify": number of specify blocks, "paths": [(in, out, rise_text,
    fall_text)]}} of a model file. Any text the reader does not understand
    (outside or inside a module) raises GateError naming it."""
    p = Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise GateError(f"Verilog file missing or empty: {p}")
    text = re.sub(r"//[^\n]*", "", p.read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    outside = _MOD.sub("", text)
    for line in outside.splitlines():
        if not _OUTSIDE.match(line):
            raise GateError(f"{p.name}: text outside any complete module not understood "
                            f"(a truncated or garbled module?): {line.strip()[:120]!r}")
    out = {}
    for m in _MOD.finditer(text):
        name, ports, body = m.group(1), m.group(2), m.group(3)
        if name in out:
            raise GateError(f"{p.name}: module {name} twice")
        _check_body(p.name, name, body)
        ins, outs = [], []
        for d, lst in re.findall(r"^\s*(input|output)\s+([^;]+);", body, re.M):
            (ins if d == "input" else outs).extend(x.strip() for x in lst.split(","))
        spec_blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", body, re.S)
        paths = []
        checks = []
        for sb in spec_blocks:
            for st in [x.strip() for x in sb.split(";") if x.strip()]:
                pm = _PATH.fullmatch(st + ";")
                cm = _CHECK.fullmatch(st + ";")
                if pm:
                    a, o1, o2, r, f = pm.groups()
                    paths.append((" ".join(a.split()), o1 or o2, r, f))
                elif cm:
                    args = [" ".join(x.split()) for x in cm.group(2).split(",")]
                    checks.append((cm.group(1), tuple(args[:-1]), args[-1]))
                else:
                    raise GateError(f"{p.name}: module {name}: specify statement not understood: {st!r}")
        sts = _statements(body)
        regs = [x.strip() for st in sts if st.startswith("reg ") for x in st[4:].split(",")]
        assigns = [(m.group(1), m.group(2).strip()) for m in map(_ASSIGN.fullmatch, sts) if m]
        latches = [m.groups() for m in map(_LATCH.fullmatch, sts) if m]
        # a flip-flop statement: its `if` and `else` halves are two statements in a row
        flops, used = [], set()
        for i, st in enumerate(sts):
            m = _FLOP.fullmatch(st)
            if not m:
                continue
            me = _FLOP_ELSE.fullmatch(sts[i + 1]) if i + 1 < len(sts) else None
            if me:
                used.add(i + 1)
            flops.append(m.groups() + (me.groups() if me else (None, None)))
        for i, st in enumerate(sts):
            if _FLOP_ELSE.fullmatch(st) and i not in used:
                raise GateError(f"{p.name}: module {name}: an else without its flip-flop statement: {st[:120]!r}")
        out[name] = {"ports": [x.strip() for x in ports.split(",") if x.strip()],
                     "inputs": ins, "outputs": outs, "regs": regs, "assigns": assigns, "latches": latches,
                     "flops": flops,
                     "specify": len(spec_blocks), "paths": paths, "checks": checks}
    if not out:
        raise GateError(f"{p.name}: no module found")
    return out


# ---- the time unit -------------------------------------------------------------------

_SI = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_TIMESCALE = re.compile(r"`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/\s*(\d+)\s*(s|ms|us|ns|ps|fs)\b")


def time_text(x):
    """A time in seconds as the shortest Verilog text (1e-9 -> 1ns)."""
    for u in ("s", "ms", "us", "ns", "ps", "fs"):
        v = x / _SI[u]
        if v >= 1 - 1e-9 and abs(v - round(v)) < 1e-6:
            return f"{round(v)}{u}"
    return f"{x:g}s"


def liberty_time_unit(lib, name):
    """The library's time_unit in seconds ("1ns" -> 1e-9); a missing or
    unreadable one cannot be judged (GateError naming the file)."""
    v = lib.attrs().get("time_unit")
    if v is None:
        raise GateError(f"{name}: no time_unit, the models' delays cannot be read in any unit")
    m = re.fullmatch(r'\s*"?\s*(\d+)\s*(s|ms|us|ns|ps|fs)\s*"?\s*', str(v))
    if not m:
        raise GateError(f"{name}: time_unit {v!r} cannot be read")
    return int(m.group(1)) * _SI[m.group(2)]


def timescales(path):
    """[(unit s, precision s, text, offset)] of every `timescale directive
    of a model file, comments removed; a `timescale the reader cannot
    read raises GateError naming it."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    out = []
    for m in re.finditer(r"`timescale[^\n]*", text):
        tm = _TIMESCALE.match(m.group(0))
        if not tm:
            raise GateError(f"{Path(path).name}: `timescale not understood: {m.group(0).strip()[:80]!r}")
        out.append((int(tm.group(1)) * _SI[tm.group(2)], int(tm.group(3)) * _SI[tm.group(4)],
                    " ".join(m.group(0).split()), m.start()))
    first = re.search(r"^\s*module\b", text, re.M)
    return out, (first.start() if first else None)


def time_unit_problems(vfile, lib, lib_name):
    """Problems of the models' time unit against the Liberty file's: the
    specify delays and timing-check limits are the Liberty's numbers, so the
    file must hold exactly one `timescale, before its first module, whose
    unit is the Liberty time_unit, and whose precision is no coarser than
    the last printed digit of a delay (10^-DECIMALS of the unit; coarser
    rounds every delay). A model without `timescale is read in the
    simulator's default unit (1 s in Icarus, IEEE 1364 19.8) or in the
    unit of whatever file was read before it."""
    unit = liberty_time_unit(lib, lib_name)
    want = f"`timescale {time_text(unit)}/{time_text(unit * 10 ** -DECIMALS)}"
    ts, first = timescales(vfile)
    name = Path(vfile).name
    if not ts:
        return [f"time unit: {name} has no `timescale: its delays and limits are read in the simulator's default "
                f"unit, not the Liberty time_unit {time_text(unit)} of {lib_name} (expected {want})"]
    probs = []
    if len(ts) > 1:
        probs.append(f"time unit: {name} has {len(ts)} `timescale lines ({', '.join(x[2] for x in ts)}); one, "
                     f"before the first module, is expected ({want})")
    u, prec, text, off = ts[0]
    if first is not None and off > first:
        probs.append(f"time unit: {name}'s `timescale comes after its first module, which is read in another unit")
    if abs(u - unit) > 1e-6 * unit:
        probs.append(f"time unit: {name} states {text}, its delays and limits are read in {time_text(u)}; they are "
                     f"the numbers of {lib_name}, whose time_unit is {time_text(unit)}: every delay and limit "
                     f"would be read {unit / u:g} times {'short' if u < unit else 'long'} (expected {want})")
    elif prec > unit * 10 ** -DECIMALS * (1 + 1e-6):
        probs.append(f"time unit: {name} states {text}: a precision of {time_text(prec)} rounds the delays' last "
                     f"printed digit ({time_text(unit * 10 ** -DECIMALS)}) (expected {want})")
    return probs


def delay_probes(cell, kind, m, want, e=None, fn=None):
    """Stimulus of one model for the timed testbench: [(statements before
    the edge, the edge's statement, output, path label, "rise"/"fall",
    Liberty delay)] of every specify path in want {(in, out): (rise, fall)}
    (the Liberty's delays at POINT, in its time_unit, unrounded). Logic cells: the input moves
    with the other inputs where the output follows it (function fn);
    latches: D while G = 1, G rising after Q was written the other way;
    flip-flops: CLK rising after reset, RESET_B falling with Q = 1."""
    out = []
    if kind == "logic":
        for (a, o), (r, f) in want.items():
            ins = [x for x in m["inputs"]]
            others = [x for x in ins if x != a]
            for vec in product((0, 1), repeat=len(others)):
                side = dict(zip(others, vec))
                y0, y1 = lb.eval_function(fn[o], {**side, a: 0}), lb.eval_function(fn[o], {**side, a: 1})
                if y0 != y1:
                    break
            else:
                raise GateError(f"{cell}: output {o} does not follow {a} (Liberty function {fn[o]!r})")
            pre = [(x, v) for x, v in side.items()]
            for lvl in (1, 0):
                y = y1 if lvl else y0
                out.append((pre + [(a, 1 - lvl)], (a, lvl), o, f"({a} => {o})", "rise" if y else "fall",
                            r if y else f))
    elif kind == "latch":
        en, d, q = e["enable"], e["data"], e["output"]
        for (a, o), (r, f) in want.items():
            if a == d:
                for v in (1, 0):
                    out.append(([(en, 1), (d, 1 - v)], (d, v), q, f"({d} => {q})", "rise" if v else "fall",
                                r if v else f))
            elif a == f"posedge {en}":
                for v in (1, 0):
                    out.append(([(en, 1), (d, 1 - v), (en, 0), (d, v)], (en, 1), q, f"(posedge {en} => {q})",
                                "rise" if v else "fall", r if v else f))
            else:
                raise GateError(f"{cell}: no timed stimulus for the path ({a} => {o})")
    elif kind == "flop":
        ck, d, rb, q = e["clock"], e["data"], e["reset_b"], e["output"]
        for (a, o), (r, f) in want.items():
            if a == f"posedge {ck}":
                for v in (1, 0):
                    out.append(([(ck, 0), (rb, 0), (rb, 1), (d, 1 - v), (ck, 1), (ck, 0), (d, v)], (ck, 1), q,
                                f"(posedge {ck} => {q})", "rise" if v else "fall", r if v else f))
            elif a == f"negedge {rb}":
                out.append(([(ck, 0), (rb, 0), (rb, 1), (d, 1), (ck, 1), (ck, 0)], (rb, 0), q,
                            f"(negedge {rb} => {q})", "fall", f))
            else:
                raise GateError(f"{cell}: no timed stimulus for the path ({a} => {o})")
    return out


def timed_testbench(cells, unit):
    """The timed testbench, in its own `timescale 1ns/1fs: one instance per
    probe (cells: [(cell, m, probes)]); each probe's earlier statements 10
    ns apart, then its edge, and after 10 ns the time from the edge to the
    output's last change, printed in ns. The expected delays (Liberty
    numbers times time_unit) are not in the testbench. Returns (text,
    [(cell, label, edge, Liberty ns)])."""
    lines = ["`timescale 1ns/1fs", "module apron_delay_tb;"]
    body, meta = [], []
    k = 0
    for cell, m, probes in cells:
        for pre, (p, lvl), o, label, edge, val in probes:
            for x in m["inputs"]:
                lines.append(f"  reg d{k}_{x};")
            for x in m["outputs"]:
                lines.append(f"  wire d{k}w_{x};")
            lines.append(f"  realtime d{k}_t, d{k}_e;")
            conn = ", ".join(f".{x}({f'd{k}_' if x in m['inputs'] else f'd{k}w_'}{x})" for x in m["ports"])
            lines.append(f"  {cell} dut{k} ({conn});")
            lines.append(f"  always @(d{k}w_{o}) d{k}_t = $realtime;")
            st = [f"    d{k}_{x} = 1'b0;" for x in m["inputs"]] + ["    #10;"]
            for x, v in pre:
                st += [f"    d{k}_{x} = 1'b{v};", "    #10;"]
            st += [f"    d{k}_e = $realtime; d{k}_{p} = 1'b{lvl};", "    #10;",
                   f'    $display("APRON_DELAY {k} %0.6f %b", d{k}_t - d{k}_e, d{k}w_{o});']
            body += st
            meta.append((cell, label, edge, val * unit / 1e-9, k))
            k += 1
    lines += ["  initial begin"] + body + ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), meta


def timed_problems(vfile, tb, meta, rundir):
    """Run the timed testbench on the models (iverilog -gspecify) and
    compare each printed delay with the Liberty's in ns within
    DELAY_TOL_NS (the delays are printed to 10^-DECIMALS of the unit and
    the simulator rounds to the models' precision); an output that does not
    reach the edge's level is a problem too. A probe without a printed
    line cannot be judged."""
    out = iverilog_run(vfile, tb, rundir, "delay_tb", specify=True)
    got = {}
    for line in out.splitlines():
        mm = re.fullmatch(r"APRON_DELAY (\d+) (-?[\d.]+) ([01xz])", line.strip())
        if mm:
            got[int(mm.group(1))] = (float(mm.group(2)), mm.group(3))
    probs = []
    for cell, label, edge, want_ns, k in meta:
        if k not in got:
            raise GateError(f"timed testbench: no delay printed for {cell} {label} {edge}: {out.strip()[:200]!r}")
        d, lvl = got[k]
        if lvl != ("1" if edge == "rise" else "0"):
            probs.append(f"timed testbench: {cell} {label} {edge}: the output is {lvl} after the edge, not the "
                         f"{edge}'s level")
        elif abs(d - want_ns) > DELAY_TOL_NS:
            probs.append(f"timed testbench: {cell} {label} {edge}: Icarus delays the output {d:.4f} ns, the Liberty "
                         f"gives {want_ns:.4f} ns")
    return probs, len(meta)


# ---- iverilog --------------------------------------------------------------------

def iverilog_run(vfile, tb_text, rundir, name="tb", specify=False):
    """Compile vfile with a testbench and run it; returns vvp output text.
    specify: compile with -gspecify (the specify delays apply)."""
    require_tool("iverilog")
    require_tool("vvp")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    tb = rundir / f"{name}.v"
    tb.write_text(tb_text)
    exe = rundir / f"{name}.vvp"
    if exe.exists():
        exe.unlink()
    p = run(["iverilog", "-g2005"] + (["-gspecify"] if specify else []) + ["-o", str(exe), str(Path(vfile).resolve()),
            str(tb)], cwd=rundir)
    if p.returncode != 0 or not exe.is_file():
        raise GateError(f"iverilog cannot compile {Path(vfile).name}: {(p.stdout + p.stderr).strip()[:300]}")
    said = [x for x in (p.stdout + p.stderr).splitlines() if x.strip()]
    if specify:
        # Icarus ignores the models' $setup, $hold, ... and says so once per check
        # (UNMET.md U35); every other line still stops the run
        said = [x for x in said if not re.fullmatch(r"\S+:\d+: warning: Timing checks are not supported\.", x.strip())]
    if said:
        raise GateError(f"iverilog reported: {' '.join(said)[:300]}")
    p = run(["vvp", "-n", str(exe)], cwd=rundir)
    if p.returncode != 0:
        raise GateError(f"vvp exit {p.returncode}: {(p.stdout + p.stderr).strip()[:300]}")
    return p.stdout


def truth_table(cell, vfile=None, rundir=None):
    """[(inputs {pin: 0/1}, outputs {pin: 0/1})] of a module for every input
    vector, by simulating the Verilog model with iverilog."""
    vfile = Path(vfile) if vfile else VERILOG
    mods = read_models(vfile)
    if cell not in mods:
        raise GateError(f"{vfile.name}: no module {cell}")
    m = mods[cell]
    ins, outs = m["inputs"], m["outputs"]
    if not ins or not outs:
        raise GateError(f"{cell}: module has no inputs or no outputs")
    rundir = Path(rundir) if rundir else run_dir("verilog_tt", cell)
    lines = ["`timescale 1ns/1ps", "module apron_tt;"]
    lines += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    conn = ", ".join(f".{p}({p})" for p in m["ports"])
    lines += [f"  {cell} dut ({conn});", "  initial begin"]
    for vec in product((0, 1), repeat=len(ins)):
        lines += [f"    {p} = 1'b{b};" for p, b in zip(ins, vec)]
        lines.append("    #10;")
        fmt = " ".join(["%b"] * (len(ins) + len(outs)))
        lines.append(f'    $display("APRON_TT {fmt}", {", ".join(ins + outs)});')
    lines += ['    $display("APRON_TT_END");', "    $finish;", "  end", "endmodule", ""]
    text = iverilog_run(vfile, "\n".join(lines), rundir, "tt")
    rows = []
    for l in text.splitlines():
        if l.startswith("APRON_TT "):
            vals = l.split()[1:]
            if any(v not in ("0", "1") for v in vals):
                raise GateError(f"{cell}: model output not 0/1: {l}")
            vals = [int(v) for v in vals]
            rows.append((dict(zip(ins, vals[:len(ins)])), dict(zip(outs, vals[len(ins):]))))
    if "APRON_TT_END" not in text or len(rows) != 2 ** len(ins):
        raise GateError(f"{cell}: truth-table run incomplete")
    return rows


def latch_run(cell, seq=None, step_ns=None, vfile=None, rundir=None, sample_before_ns=1.0):
    """[(sample time ns, output 0/1)] of a latch model driven through `seq`
    [(enable, data)] (default LATCH_SEQUENCE), one step every step_ns
    (default LATCH_STEP_NS) from t = 0, the output read sample_before_ns
    before the end of each step. The model is instantiated BY POSITION, in
    the order of the cell's .SUBCKT line in cdl/apron.cdl, as a netlist
    instantiates it: a model whose port order differs runs with its inputs
    exchanged. An output that is not 0 or 1 at a sample (x or z) is given
    as None: no layout level can match it."""
    vfile = Path(vfile) if vfile else VERILOG
    seq = LATCH_SEQUENCE if seq is None else seq
    step = LATCH_STEP_NS if step_ns is None else step_ns
    if not seq:
        raise GateError(f"{cell}: nothing judged: an empty latch sequence")
    if not 0 < sample_before_ns < step:
        raise GateError(f"{cell}: sample {sample_before_ns} ns before the end of a {step} ns step")
    mods = read_models(vfile)
    if cell not in mods:
        raise GateError(f"{vfile.name}: no module {cell}")
    e = latch_entry(cell)
    cdl = [p for p, _ in cellinfo.signal_ports(cell)]
    sig = {e["enable"]: "r_en", e["data"]: "r_d", e["output"]: "w_q"}
    rundir = Path(rundir) if rundir else run_dir("verilog_latch", cell)
    lines = ["`timescale 1ns/1ps", "module apron_latch_tb;", "  reg r_en, r_d;", "  wire w_q;",
             f"  {cell} dut ({', '.join(sig[p] for p in cdl)});", "  initial begin"]
    for k, (en, d) in enumerate(seq):
        if k:
            lines.append(f"    #{sample_before_ns:.3f};")
        lines += [f"    r_en = 1'b{en};", f"    r_d = 1'b{d};", f"    #{step - sample_before_ns:.3f};",
                  f'    $display("APRON_LQ {k} %b", w_q);']
    lines += ['    $display("APRON_LQ_END");', "    $finish;", "  end", "endmodule", ""]
    text = iverilog_run(vfile, "\n".join(lines), rundir, "latch")
    got = {}
    for l in text.splitlines():
        if l.startswith("APRON_LQ "):
            _, k, v = l.split()
            if v not in ("0", "1", "x", "z"):
                raise GateError(f"{cell}: the model's {e['output']} reads {v!r} at step {k}")
            got[int(k)] = int(v) if v in ("0", "1") else None
    if "APRON_LQ_END" not in text or sorted(got) != list(range(len(seq))):
        raise GateError(f"{cell}: latch run incomplete")
    return [((k + 1) * step - sample_before_ns, got[k]) for k in range(len(seq))]


def flop_run(cell, seq=None, step_ns=None, vfile=None, rundir=None, sample_before_ns=1.0):
    """[(sample time ns, output 0/1)] of a flip-flop model driven through
    `seq` [(clock, data, reset_b)] (default FLOP_SEQUENCE), one step every
    step_ns (default FLOP_STEP_NS) from t = 0, the output read
    sample_before_ns before the end of each step. The inputs are x until
    1 ps, when the first step's values are applied (so that a reset
    asserted at the start is a negative edge the model sees, without a race
    at time 0). The model is instantiated BY POSITION, in the order of the
    cell's .SUBCKT line in cdl/apron.cdl: a model whose port order differs
    runs with its inputs exchanged. An output that is not 0 or 1 at a sample
    is given as None."""
    vfile = Path(vfile) if vfile else VERILOG
    seq = FLOP_SEQUENCE if seq is None else seq
    step = FLOP_STEP_NS if step_ns is None else step_ns
    if not seq:
        raise GateError(f"{cell}: nothing judged: an empty flip-flop sequence")
    if not 0.001 < sample_before_ns < step - 0.001:
        raise GateError(f"{cell}: sample {sample_before_ns} ns before the end of a {step} ns step")
    mods = read_models(vfile)
    if cell not in mods:
        raise GateError(f"{vfile.name}: no module {cell}")
    e = flop_entry(cell)
    cdl = [p for p, _ in cellinfo.signal_ports(cell)]
    sig = {e["clock"]: "r_ck", e["data"]: "r_d", e["reset_b"]: "r_rb", e["output"]: "w_q"}
    rundir = Path(rundir) if rundir else run_dir("verilog_flop", cell)
    lines = ["`timescale 1ns/1ps", "module apron_flop_tb;", "  reg r_ck, r_d, r_rb;", "  wire w_q;",
             f"  {cell} dut ({', '.join(sig[p] for p in cdl)});", "  initial begin", "    #0.001;"]
    for k, (ck, d, rb) in enumerate(seq):
        wait = step - sample_before_ns - (0.001 if k == 0 else 0.0)
        if k:
            lines.append(f"    #{sample_before_ns:.3f};")
        lines += [f"    r_ck = 1'b{ck};", f"    r_d = 1'b{d};", f"    r_rb = 1'b{rb};", f"    #{wait:.3f};",
                  f'    $display("APRON_FQ {k} %b", w_q);']
    lines += ['    $display("APRON_FQ_END");', "    $finish;", "  end", "endmodule", ""]
    text = iverilog_run(vfile, "\n".join(lines), rundir, "flop")
    got = {}
    for l in text.splitlines():
        if l.startswith("APRON_FQ "):
            _, k, v = l.split()
            if v not in ("0", "1", "x", "z"):
                raise GateError(f"{cell}: the model's {e['output']} reads {v!r} at step {k}")
            got[int(k)] = int(v) if v in ("0", "1") else None
    if "APRON_FQ_END" not in text or sorted(got) != list(range(len(seq))):
        raise GateError(f"{cell}: flip-flop run incomplete")
    return [((k + 1) * step - sample_before_ns, got[k]) for k in range(len(seq))]


# ---- gate -------------------------------------------------------------------------

def check(lib_path=None, vfile=None, rundir=None):
    lib_path = Path(lib_path) if lib_path else typical_liberty()
    vfile = Path(vfile) if vfile else VERILOG
    rundir = Path(rundir) if rundir else run_dir("verilog")
    require_file(lib_path, "Liberty file")
    lib = lb.parse(lib_path)
    cells = lb.cells(lib)
    mods = read_models(vfile)
    s = spec()
    unit_probs = time_unit_problems(vfile, lib, lib_path.name)
    probs = list(unit_probs)
    unit = liberty_time_unit(lib, lib_path.name)
    timed = []
    want_cells = s["library"]["cells"]
    if not want_cells or not s["library"]["logic_cells"]:
        raise GateError("nothing judged: the specification names no library cell or no logic cell")
    kinds = {cell: cell_kind(cell, s) for cell in want_cells}
    for cell in want_cells:
        if cell not in cells:
            raise GateError(f"{lib_path.name}: library cell {cell} missing, its model cannot be judged")
    for extra in sorted(set(mods) - set(want_cells)):
        probs.append(f"module {extra} is not a library cell")
    for cell in want_cells:
        if cell not in mods:
            probs.append(f"module {cell} missing")
            continue
        m = mods[cell]
        cdl = [p for p, _ in cellinfo.signal_ports(cell)]
        if m["ports"] != cdl:
            probs.append(f"{cell}: port order ({', '.join(m['ports'])}) differs from cdl/apron.cdl ({', '.join(cdl)})")
        dirs = dict(cellinfo.signal_ports(cell))
        for p in m["inputs"]:
            if dirs.get(p) != "input":
                probs.append(f"{cell}: {p} declared input, CDL says {dirs.get(p)}")
        for p in m["outputs"]:
            if dirs.get(p) != "output":
                probs.append(f"{cell}: {p} declared output, CDL says {dirs.get(p)}")
        if kinds[cell] == "tie":
            pin, val = tie_constant(cell, s)
            lpins = lb.pins(cells[cell])
            if pin not in lpins:
                probs.append(f"{cell}: Liberty has no pin {pin}")
            else:
                f = lpins[pin].attr("function")
                if lb.eval_function(f, {}) != val:
                    probs.append(f"{cell}: Liberty function {pin} = {f!r}, the specification's constant is {val}")
            if m["assigns"] != [(pin, f"1'b{val}")]:
                probs.append(f"{cell}: assigns {m['assigns']}, expected {pin} = 1'b{val} (spec [library.functions])")
        if kinds[cell] == "latch":
            e = latch_entry(cell, s)
            want_l = [(e["enable"], e["output"], e["data"])]
            if m["latches"] != want_l or e["output"] not in m["regs"]:
                probs.append(f"{cell}: latch statements {m['latches']} (regs {m['regs']}), expected reg {e['output']} "
                             f"and {latch_statement(e)!r} (spec [library.latches])")
        if kinds[cell] == "flop":
            e = flop_entry(cell, s)
            want_f = [("posedge", e["clock"], "negedge", e["reset_b"], "!", e["reset_b"], e["output"], "0",
                       e["output"], e["data"])]
            if m["flops"] != want_f or e["output"] not in m["regs"]:
                probs.append(f"{cell}: flip-flop statements {m['flops']} (regs {m['regs']}), expected reg {e['output']} "
                             f"and {flop_statement(e)!r} (spec [library.flops])")
        elif m["flops"]:
            probs.append(f"{cell}: flip-flop statements {m['flops']} in a cell that is not a flip-flop")
        want, raw = {}, {}
        if cell in cells:
            for pn, pg in lb.pins(cells[cell]).items():
                for t in pg.groups("timing"):
                    i, j = POINT
                    rel = t.attr("related_pin")
                    if t.attrs().get("timing_type") == "clear" and t.groups("cell_fall"):
                        # Q only falls on a clear path: its cell_fall as both delays
                        x = lb.table(t.group("cell_fall")).at(i, j)
                        want[(f"negedge {rel}", pn)] = (fmt_delay(x), fmt_delay(x))
                        raw[(f"negedge {rel}", pn)] = (x, x)
                        continue
                    if not t.groups("cell_rise"):
                        continue  # a constraint (setup, hold, recovery, removal, pulse width): judged below
                    if t.attrs().get("timing_type") == "rising_edge":
                        rel = f"posedge {rel}"
                    raw[(rel, pn)] = (lb.table(t.group("cell_rise")).at(i, j), lb.table(t.group("cell_fall")).at(i, j))
                    want[(rel, pn)] = tuple(fmt_delay(x) for x in raw[(rel, pn)])
        if kinds[cell] in ("latch", "flop") and cell in cells:
            wc = (latch_checks(cells[cell], latch_entry(cell, s)) if kinds[cell] == "latch"
                  else flop_checks(cells[cell], flop_entry(cell, s)))
            gc = m.get("checks", [])
            for x in wc:
                if x not in gc:
                    same = [y for y in gc if y[:2] == x[:2]]
                    probs.append(f"{cell}: ${x[0]}({', '.join(x[1])}) "
                                 + (f"limit {same[0][2]}, Liberty gives {x[2]}" if same else "missing")
                                 + f" (Liberty {lib_path.name})")
            for y in gc:
                if not any(y[:2] == x[:2] for x in wc):
                    probs.append(f"{cell}: ${y[0]}({', '.join(y[1])}) has no Liberty constraint")
        elif m.get("checks"):
            probs.append(f"{cell}: timing checks {m['checks']} in a cell without constraints")
        got = {}
        for a, b, r, f in m["paths"]:
            if (a, b) in got:
                probs.append(f"{cell}: path ({a} => {b}) twice")
            got[(a, b)] = (r, f)
        for k, (r, f) in want.items():
            if k not in got:
                probs.append(f"{cell}: specify path ({k[0]} => {k[1]}) missing")
            elif got[k] != (r, f):
                probs.append(f"{cell}: ({k[0]} => {k[1]}) = ({got[k][0]}, {got[k][1]}), Liberty gives ({r}, {f})")
        for k in got:
            if k not in want:
                probs.append(f"{cell}: specify path ({k[0]} => {k[1]}) has no Liberty arc")
        if want and kinds[cell] in ("logic", "latch", "flop") and all(k in got for k in want):
            e = (latch_entry(cell, s) if kinds[cell] == "latch" else flop_entry(cell, s) if kinds[cell] == "flop"
                 else None)
            fn = {pn: pg.attr("function") for pn, pg in lb.pins(cells[cell]).items() if pn in m["outputs"]}
            timed.append((cell, m, delay_probes(cell, kinds[cell], m, raw, e, fn)))
    regen = generate(lib_path).splitlines()
    have = vfile.read_text().splitlines()
    if regen != have:
        k = next((i for i, (x, y) in enumerate(zip(have, regen)) if x != y), min(len(have), len(regen)))
        probs.append(f"{vfile.name} differs from the file flow/verilog.py makes from {lib_path.name}, first at line "
                     f"{k + 1}: {have[k] if k < len(have) else '(end of file)'!r} against "
                     f"{regen[k] if k < len(regen) else '(end of file)'!r}")
    # compile, and check every model's function: logic cells against the
    # Liberty function, tie cells against the specification's constant,
    # latches against the specification's behaviour on LATCH_SEQUENCE
    tb = ["`timescale 1ns/1ps", "module apron_fn_tb;", "  integer errors;"]
    inst, stim = [], []
    k = 0
    judged = 0
    for cell in want_cells:
        if kinds[cell] not in ("logic", "tie", "latch", "flop") or cell not in mods:
            continue
        m = mods[cell]
        for p in m["inputs"]:
            tb.append(f"  reg r{k}_{p};")
        for p in m["outputs"]:
            tb.append(f"  wire w{k}_{p};")
        conn = ", ".join(f".{p}({'r' if p in m['inputs'] else 'w'}{k}_{p})" for p in m["ports"])
        inst.append(f"  {cell} u{k} ({conn});")

        def expect(o, e, what):
            stim.append(f'    if (w{k}_{o} !== 1\'b{e}) begin errors = errors + 1; '
                        f'$display("APRON_MISMATCH {cell} {what}: {o}=%b expected {e}", w{k}_{o}); end')
        if kinds[cell] == "logic":
            pins = lb.pins(cells[cell])
            for vec in product((0, 1), repeat=len(m["inputs"])):
                vals = dict(zip(m["inputs"], vec))
                stim += [f"    r{k}_{p} = 1'b{b};" for p, b in vals.items()] + ["    #10;"]
                for o in m["outputs"]:
                    if o not in pins:
                        continue
                    expect(o, lb.eval_function(pins[o].attr("function"), vals), " ".join(f"{p}={b}" for p, b in vals.items()))
                    judged += 1
        elif kinds[cell] == "tie":
            pin, val = tie_constant(cell, s)
            if pin in m["outputs"]:
                stim.append("    #10;")
                expect(pin, val, "constant")
                judged += 1
        elif kinds[cell] == "flop":
            e = flop_entry(cell, s)
            if {e["clock"], e["data"], e["reset_b"]} <= set(m["inputs"]) and e["output"] in m["outputs"]:
                for step, ((ck, d, rb), q) in enumerate(zip(FLOP_SEQUENCE, flop_expected())):
                    stim += [f"    r{k}_{e['clock']} = 1'b{ck};", f"    r{k}_{e['data']} = 1'b{d};",
                             f"    r{k}_{e['reset_b']} = 1'b{rb};", "    #10;"]
                    if q is not None:
                        expect(e["output"], q, f"step {step} {e['clock']}={ck} {e['data']}={d} {e['reset_b']}={rb}")
                        judged += 1
        else:
            e = latch_entry(cell, s)
            if {e["enable"], e["data"]} <= set(m["inputs"]) and e["output"] in m["outputs"]:
                for step, ((en, d), q) in enumerate(zip(LATCH_SEQUENCE, latch_expected())):
                    stim += [f"    r{k}_{e['enable']} = 1'b{en};", f"    r{k}_{e['data']} = 1'b{d};", "    #10;"]
                    if q is not None:
                        expect(e["output"], q, f"step {step} {e['enable']}={en} {e['data']}={d}")
                        judged += 1
        k += 1
    if k:
        if not judged:
            raise GateError("function testbench: nothing judged")
        tb += inst + ["  initial begin", "    errors = 0;"] + stim + [
            '    if (errors == 0) $display("APRON_FN_PASS"); else $display("APRON_FN_FAIL");',
            "    $finish;", "  end", "endmodule", ""]
        try:
            out = iverilog_run(vfile, "\n".join(tb), rundir, "fn_tb")
        except GateError as ex:
            if not unit_probs:
                raise
            # the models' time unit is already judged wrong: that is the verdict
            return False, f"{len(probs)} problems: " + "; ".join(probs[:6]) + f"; the testbenches could not run: {ex}"
        mism = [l for l in out.splitlines() if l.startswith("APRON_MISMATCH ")]
        if ("APRON_FN_PASS" in out) == ("APRON_FN_FAIL" in out) or ("APRON_FN_PASS" in out) == bool(mism):
            raise GateError(f"function testbench: output cannot be read: {out.strip()[:300]!r}")
        if mism:
            probs.append("function testbench: " + " | ".join(l[len("APRON_MISMATCH "):] for l in mism)[:400])
    # the delays as a simulator reads them: Icarus with the specify blocks
    # (-gspecify), a testbench in its own time unit, against the Liberty's
    # numbers in its time_unit (catches a wrong `timescale by what it does)
    if not timed:
        raise GateError("timed testbench: nothing judged (no specify path of a logic cell, latch or flip-flop)")
    tb_text, meta = timed_testbench(timed, unit)
    try:
        tp, n_timed = timed_problems(vfile, tb_text, meta, rundir)
    except GateError as ex:
        if not probs:
            raise
        # a fault already judged (a specify path without its Liberty arc
        # cannot even be compiled with -gspecify): the verdict is that fault
        return False, f"{len(probs)} problems: " + "; ".join(probs[:6]) + f"; the timed testbench could not run: {ex}"
    probs += tp
    if probs:
        return False, f"{len(probs)} problems: " + "; ".join(probs[:6])
    n = sum(len(m["paths"]) for m in mods.values())
    nc = sum(len(m.get("checks", [])) for m in mods.values())
    ts = timescales(vfile)[0][0][2]
    return True, (f"{len(mods)} modules, {n} specify paths equal to {lib_path.name} at index_1[{POINT[0]}] x "
                  f"index_2[{POINT[1]}]; {nc} latch and flip-flop timing checks equal to their constraint tables' "
                  f"limits; {ts} reads them in the Liberty time_unit ({time_text(unit)}); Icarus (-gspecify) "
                  f"delays every output by its Liberty delay within {DELAY_TOL_NS * 1000:g} ps ({n_timed} edges); "
                  f"iverilog compiles, functions match ({judged} checks)")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--lib", default=None)
    ap.add_argument("--verilog", default=None)
    a = ap.parse_args()
    if a.check:
        main_wrapper("verilog", lambda: check(a.lib, a.verilog))
    else:
        def write():
            out = Path(a.verilog) if a.verilog else VERILOG
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(generate(a.lib))
            return True, f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}"
        main_wrapper("verilog-write", write)


if __name__ == "__main__":
    main()
