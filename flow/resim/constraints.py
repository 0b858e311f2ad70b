"""Gate "constraints": each latch and flip-flop constraint of a Liberty file
checked by two simulations of a separate bench.

usage: constraints.py [--lib DIR] [--pex DIR] [--corners a,b]
  --lib  folder of the Liberty files to judge (default: the committed files
         named by spec [corners.*] liberty)
  --pex  take tb_<cell>_pex.spice from DIR/tb_<cell>/ (default: extract
         build/gds/tb_<cell>.gds afresh with flow/pex.py)

For every latch (spec [library] latch_cells, pins from [library.latches]),
every characterised corner, and EVERY table point of each constraint table:
  D setup_falling rise_constraint, fall_constraint  (D x G transition)
  D hold_falling  rise_constraint, fall_constraint
  G min_pulse_width rise_constraint                 (G transition)
the bench reads the value c from the Liberty file and simulates the latch
(the Magic-extracted netlist) twice, with c + tol and with c - tol (tol:
spec [latch] constraint_tol_ns), judged by the specification's criterion
(spec [latch]): the new D value is captured when Q lies within
output_level_margin_v of it over the whole window from capture_settle_ns to
capture_settle_ns + capture_window_ns after G's falling 50 % crossing (for
the pulse: after its falling crossing); ngspice's .meas MIN and MAX of Q over
that window decide.
  setup (rise_constraint: D 0 -> 1; fall_constraint: D 1 -> 0, G at 1
    before): D's 50 % crossing c +/- tol before G's falling crossing.
    c + tol must capture; c - tol must not.
  hold (same edges of D): D's crossing c +/- tol after G's falling
    crossing; the old value (written while G = 1) must be kept with
    c + tol (nothing captured) and lost with c - tol (captured).
  min_pulse_width (a G-high pulse of 50 %-to-50 % width c +/- tol, full
    ramps of the table's transition, meeting at a peak below VDD when the
    width is below one ramp; Q stored !v, D moved to v 5 ns before): c + tol
    must capture for both v = 1 and v = 0; c - tol must fail to capture for
    at least one of them (the written width is the greater of the two).
The D edge of setup and hold has the table's index_1 transition, G's edges
its index_2 transition; the pulse's edges the index_1 transition. The
transitions are the table's own indices (which must equal spec [latch]
constraint_slew_index_ns). A judged FAIL names the cell, corner, pin,
timing_type, table, the point and which simulation failed. The gate cannot
run on a missing or unparsable file, a latch without its constraint tables,
a table of the wrong size, a failed ngspice run, or nothing judged.

For every flip-flop (spec [library] flop_cells, pins from [library.flops])
the same is done with the bench of flow/resim/flopbench.py (its docstring
gives the stimuli) and spec [flop]'s criterion, tolerance and index, at
every table point of
  D setup_rising rise_constraint, fall_constraint   (D x CLK transition)
  D hold_rising  rise_constraint, fall_constraint
  RESET_B recovery_rising rise_constraint           (RESET_B x CLK transition)
  RESET_B removal_rising  rise_constraint
  CLK min_pulse_width rise_constraint (high), fall_constraint (low)
  RESET_B min_pulse_width fall_constraint (low)
value + tol must pass and value - tol must fail (a pulse width: + tol must
pass for each written value or clock level, - tol fail for at least one).
Each table's instances share one deck; an instance already simulated in
this process (same netlist, corner, criterion, value, transitions) is not
simulated again, so that damaged copies of a file are judged against the
runs of the values they did not change.

This bench shares no code with flow/char/: its stimulus, deck and
measurement are its own; the criterion and tolerance are the
specification's.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
FLOW = HERE.parent
sys.path.insert(0, str(FLOW))
sys.path.insert(0, str(FLOW / "char"))
import liberty as lb  # noqa: E402  (Liberty reader only)
import ngspice as ng  # noqa: E402  (runner only)
import flopbench  # noqa: E402  (the flip-flops' constraint bench, flow/resim/flopbench.py)
from flopbench import full_ramp, pwl  # noqa: E402  (a ramp's length, PWL text)
from common import ROOT, GateError, main_wrapper, require_file, run_dir, spec  # noqa: E402

T_EDGE_NS = 9.0      # G's falling 50 % crossing (setup, hold); the pulse's rising crossing
PREP_NS = 1.5        # mpw: G falls here after the write, D moves at 2 * PREP_NS
END_NS = 1.0         # simulated past the end of the last window
TABLES = [("setup_falling", "rise_constraint"), ("setup_falling", "fall_constraint"),
          ("hold_falling", "rise_constraint"), ("hold_falling", "fall_constraint"),
          ("min_pulse_width", "rise_constraint")]


def latch_pins(cell, s):
    e = s["library"].get("latches", {}).get(cell)
    if not e or sorted(e) != ["data", "enable", "output"]:
        raise GateError(f"{cell}: spec [library.latches] must give data, enable and output, found {e!r}")
    return e["data"], e["enable"], e["output"]


def criterion(s):
    """spec [latch]: the constraint criterion, tolerance and index."""
    return flopbench.criterion(s, "latch")


def read_tables(lib_path, cell, s):
    """{(timing_type, table): {point: value ns}} and the indices of one
    latch in a Liberty file; point (i, j) for setup and hold, (i,) for the
    pulse width."""
    d, g, q = latch_pins(cell, s)
    name = Path(lib_path).name
    lib = lb.parse(lib_path)
    cg = lb.cells(lib).get(cell)
    if cg is None:
        raise GateError(f"{name}: cell {cell} missing")
    pins = lb.pins(cg)
    for p in (d, g):
        if p not in pins:
            raise GateError(f"{name} {cell}: pin {p} missing")
    out = {}
    for ttype, tname in TABLES:
        pin = g if ttype == "min_pulse_width" else d
        ts = [t for t in pins[pin].groups("timing") if t.attrs().get("timing_type") == ttype
              and t.attrs().get("related_pin") == g]
        if len(ts) != 1:
            raise GateError(f"{name} {cell} pin {pin}: {len(ts)} {ttype} timing groups related to {g}, expected one")
        tg = ts[0].groups(tname)
        if len(tg) != 1:
            raise GateError(f"{name} {cell} pin {pin} {ttype}: {len(tg)} {tname} tables")
        grp = tg[0]
        i1 = grp.complexes("index_1")
        vals = grp.complexes("values")
        if len(i1) != 1 or len(vals) != 1:
            raise GateError(f"{name} {cell} pin {pin} {ttype} {tname}: no index_1 or values")
        idx1 = lb.numbers(",".join(i1[0].args))
        rows = [lb.numbers(r) for r in vals[0].args]
        if ttype == "min_pulse_width":
            if len(rows) != 1 or len(rows[0]) != len(idx1):
                raise GateError(f"{name} {cell} {ttype} {tname}: values are not 1 x {len(idx1)}")
            out[(ttype, tname)] = ({(k,): rows[0][k] for k in range(len(idx1))}, idx1, None)
        else:
            i2 = grp.complexes("index_2")
            if len(i2) != 1:
                raise GateError(f"{name} {cell} pin {pin} {ttype} {tname}: no index_2")
            idx2 = lb.numbers(",".join(i2[0].args))
            if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
                raise GateError(f"{name} {cell} {ttype} {tname}: values are not {len(idx1)} x {len(idx2)}")
            out[(ttype, tname)] = ({(a, b): rows[a][b] for a in range(len(idx1)) for b in range(len(idx2))},
                                   idx1, idx2)
    return out


def stimulus(ttype, tname, x, slew1, slew2, v, L, p, dv=None):
    """(G points, D points, Q target 0/1 when the check 'passes', window
    start ns) of one instance with constraint value x (ns)."""
    settle = p["capture_settle_ns"]
    if ttype == "min_pulse_width":
        r = full_ramp(slew1, L)
        rf = full_ramp(L["slew_index_ns"][0], L)
        up, dn = T_EDGE_NS, T_EDGE_NS + x
        g = [(0, v), (PREP_NS, v), (PREP_NS + rf, 0)]
        if x >= r:
            g += [(up - r / 2, 0), (up + r / 2, v), (dn - r / 2, v), (dn + r / 2, 0)]
        elif x > -r:
            peak = v * (0.5 + x / (2 * r))
            g += [(up - r / 2, 0), ((up + dn) / 2, peak), (dn + r / 2, 0)]
        d = [(0, (1 - dv) * v), (2 * PREP_NS, (1 - dv) * v), (2 * PREP_NS + rf, dv * v)]
        return g, d, dv, dn + settle
    rd, rg = full_ramp(slew1, L), full_ramp(slew2, L)
    g = [(0, v), (T_EDGE_NS - rg / 2, v), (T_EDGE_NS + rg / 2, 0)]
    up = tname == "rise_constraint"
    d0, d1 = (0.0, v) if up else (v, 0.0)
    td = T_EDGE_NS - x if ttype == "setup_falling" else T_EDGE_NS + x
    d = [(0, d0), (td - rd / 2, d0), (td + rd / 2, d1)]
    new = 1 if up else 0
    return g, d, (new if ttype == "setup_falling" else 1 - new), T_EDGE_NS + settle


def storage_nodes(cell, netlist, s):
    """[(net, holds Q)] of the storage nodes of spec [storage.<cell>] in the
    extracted netlist: X0 and X2 hold Q, X1 and X3 hold !Q (the schematics'
    loops, cdl/apron.cdl); for the operating point's .nodeset."""
    import pex
    nodes = s.get("storage", {}).get(cell, {}).get("nodes")
    if not nodes:
        raise GateError(f"{cell}: spec [storage.{cell}] names no storage node")
    found = pex.storage_node_names(netlist, cell, nodes)
    out = []
    for k, n in enumerate(nodes):
        if len(found[n]) != 1:
            raise GateError(f"{cell}: storage node {n} is {len(found[n])} nets in {Path(netlist).name}")
        out.append((found[n][0], k % 2 == 0))
    return out


def deck(cell, c, netlist, ports, pins, items, L, p):
    """One deck with an instance per item (ttype, tname, point, x, slew1,
    slew2, dv); .meas MIN and MAX of each Q over its window. Every instance
    starts with G = 1 (D written): its storage nodes get a .nodeset at that
    value, so that the operating point of many instances converges without
    ngspice's fallbacks. Returns (text, [target])."""
    d, g, q = pins
    v = c.vdd
    nodes_q = storage_nodes(cell, netlist, spec())
    lines = [ng.header(c, f"APRON latch constraint check {cell}"), f".include {netlist}",
             f"VSUP vdd 0 DC {v:g}"]
    meas, judge, tend = [], [], 0.0
    for k, (ttype, tname, pt, x, s1, s2, dv) in enumerate(items):
        gp, dp, want, w0 = stimulus(ttype, tname, x, s1, s2, v, L, p, dv)
        w1 = w0 + p["capture_window_ns"]
        tend = max(tend, w1)
        nodes = {d: f"d{k}", g: f"g{k}", q: f"q{k}", "VDD": "vdd", "VSS": "0"}
        missing = [x_ for x_ in ports if x_ not in nodes]
        if missing:
            raise GateError(f"tb_{cell}: extracted ports {missing} are not connected by the bench")
        q0 = dp[0][1] / v
        lines += [f"VG{k} g{k} 0 {pwl(gp)}", f"VD{k} d{k} 0 {pwl(dp)}",
                  f"X{k} " + " ".join(nodes[x_] for x_ in ports) + f" tb_{cell}",
                  ".nodeset " + " ".join(f"v(X{k}.{n})={(q0 if hq else 1 - q0) * v:g}" for n, hq in nodes_q)]
        meas += [f".meas tran qmin{k} MIN v(q{k}) FROM={w0:.6g}n TO={w1:.6g}n",
                 f".meas tran qmax{k} MAX v(q{k}) FROM={w0:.6g}n TO={w1:.6g}n"]
        judge.append(want)
    lines += [".option tnom=27 reltol=1e-4 method=gear", f".tran 10p {tend + END_NS:.6g}n"] + meas + [".end", ""]
    return "\n".join(lines), judge


def run_items(cell, c, netlist, ports, pins, items, L, p, margin, rdir):
    """[True if Q sits within margin of the item's target over its window]."""
    text, judge = deck(cell, c, netlist, ports, pins, items, L, p)
    res = ng.simulate(text, rdir, name="check", raw=False)
    out = []
    for k, want in enumerate(judge):
        if f"qmin{k}" not in res.meas or f"qmax{k}" not in res.meas:
            raise GateError(f"{cell} {c.name}: ngspice printed no window of instance {k} in {rdir}")
        tv = want * c.vdd
        out.append(abs(res.meas[f"qmin{k}"] - tv) <= margin and abs(res.meas[f"qmax{k}"] - tv) <= margin)
    return out


def point_text(ttype, pt, idx1, idx2):
    if ttype == "min_pulse_width":
        return f"index_1[{pt[0]}] (G {idx1[pt[0]]:g} ns)"
    return f"index_1[{pt[0]}] x index_2[{pt[1]}] (D {idx1[pt[0]]:g} ns, G {idx2[pt[1]]:g} ns)"


def plan(cell, tables, tol):
    """Every simulation of one latch: {(ttype, tname): [(ttype, tname, point,
    x, slew1, slew2, dv, side)]} with side "+" (c + tol) or "-" (c - tol)."""
    out = {}
    for (ttype, tname), (vals, idx1, idx2) in tables.items():
        items = []
        for pt, cval in vals.items():
            for side, x in (("+", cval + tol), ("-", cval - tol)):
                if ttype == "min_pulse_width":
                    for dv in (1, 0):
                        items.append((ttype, tname, pt, x, idx1[pt[0]], None, dv, side))
                else:
                    items.append((ttype, tname, pt, x, idx1[pt[0]], idx2[pt[1]], None, side))
        out[(ttype, tname)] = items
    return out


def verdicts(cell, corner, tables, items, ok, tol, d, g):
    """Problems of one table's simulations (items with their results ok)."""
    probs = []
    by_pt = {}
    for it, good in zip(items, ok):
        by_pt.setdefault(it[2], []).append((it, good))
    (ttype, tname) = items[0][:2]
    vals, idx1, idx2 = tables[(ttype, tname)]
    pin = g if ttype == "min_pulse_width" else d
    for pt, rs in by_pt.items():
        where = f"{cell} {corner} pin {pin} {ttype} {tname} at {point_text(ttype, pt, idx1, idx2)}: value {vals[pt]:g} ns"
        plus = [good for it, good in rs if it[7] == "+"]
        minus = [good for it, good in rs if it[7] == "-"]
        if ttype == "min_pulse_width":
            if not all(plus):
                probs.append(f"{where}: a pulse of value + {tol:g} ns does not capture D")
            if all(minus):
                probs.append(f"{where}: a pulse of value - {tol:g} ns still captures D (the value is not the least)")
        elif ttype == "setup_falling":
            if not all(plus):
                probs.append(f"{where}: D changing value + {tol:g} ns before G falls is not captured")
            if all(minus):
                probs.append(f"{where}: D changing value - {tol:g} ns before G falls is still captured "
                             "(the value is not the least)")
        else:
            if not all(plus):
                probs.append(f"{where}: D changing value + {tol:g} ns after G falls is captured (the old value lost)")
            if all(minus):
                probs.append(f"{where}: D changing value - {tol:g} ns after G falls keeps the old value "
                             "(the value is not the least)")
    return probs


def check(lib_dir=None, pex_dir=None, corner_names=None, rundir=None, jobs_n=None, cells=None, tables=None):
    """(ok, detail) of the gate. cells: only these latches and flip-flops
    (default: every latch cell and every flip-flop cell); tables: only these
    keys, (timing_type, table) of TABLES for a latch, (pin role,
    timing_type, table) of flopbench.TABLES for a flip-flop (default:
    all)."""
    s = spec()
    L = s["liberty"]
    margin = s["tolerance"]["output_level_margin_v"]
    latches = list(s["library"].get("latch_cells", []))
    flops = list(s["library"].get("flop_cells", []))
    every = latches + flops
    if cells is not None:
        bad = [c for c in cells if c not in every]
        if bad:
            raise GateError(f"{bad} are not latch or flip-flop cells of the specification")
    cells = every if cells is None else list(cells)
    cs = ng.corners(characterised=True, names=corner_names)
    if not cells or not cs:
        raise GateError("nothing judged: no latch or flip-flop cell, or no characterised corner")
    rroot = Path(rundir) if rundir else run_dir("constraints")
    import pex
    work = []
    for cell in cells:
        top = f"tb_{cell}"
        if pex_dir:
            net = require_file(Path(pex_dir) / top / f"{top}_pex.spice", "extracted netlist").resolve()
        else:
            net = pex.extract(top, outdir=rroot / "pex" / top).resolve()
        ports = pex.subckt_ports(net, top)
        is_flop = cell in flops
        if is_flop:
            e = flopbench.expected(cell, s)
            p = flopbench.criterion(s)
        else:
            pins = latch_pins(cell, s)
            p = criterion(s)
        tol = float(p["constraint_tol_ns"])
        want = [float(x) for x in p["constraint_slew_index_ns"]]
        for c in cs:
            lib_path = (Path(lib_dir) / Path(c.liberty).name) if lib_dir else ROOT / c.liberty
            require_file(lib_path, "Liberty")
            tabs = flopbench.read_tables(lib_path, cell, e, s) if is_flop else read_tables(lib_path, cell, s)
            for key, (vals, idx1, idx2) in tabs.items():
                if idx1 != want or (idx2 is not None and idx2 != want):
                    raise GateError(f"{Path(lib_path).name} {cell} {' '.join(key)}: indices {idx1} x {idx2}, "
                                    f"the specification's constraint_slew_index_ns {want}")
            planned = flopbench.plan(tabs, tol, p) if is_flop else plan(cell, tabs, tol)
            for key, items in planned.items():
                if tables is not None and key not in tables:
                    continue
                rd = rroot / c.name / cell / "_".join(key)
                if is_flop:
                    work.append(("flop", cell, c, net, ports, e, tabs, key, items, p, tol, rd))
                else:
                    work.append(("latch", cell, c, net, ports, pins, tabs, key, items, p, tol, rd))

    if not work:
        raise GateError("nothing judged: no constraint table selected")

    def one(w):
        kind, cell, c, net, ports, x, tabs, key, items, p, tol, rd = w
        if kind == "flop":
            ok = flopbench.run_items(cell, c, net, ports, x, [it[:5] for it in items], L, p, margin, rd)
            return flopbench.verdicts(cell, c.name, tabs, items, ok, tol, x), len(items)
        ok = run_items(cell, c, net, ports, x, [it[:7] for it in items], L, p, margin, rd)
        return verdicts(cell, c.name, tabs, items, ok, tol, x[0], x[1]), len(items)

    import common
    with ThreadPoolExecutor(max_workers=max(1, jobs_n or common.jobs())) as ex:
        res = list(ex.map(one, work))
    n = sum(k for _, k in res)
    if n == 0:
        raise GateError("nothing judged: zero simulations")
    probs = [x for pr, _ in res for x in pr]
    if probs:
        # every failing table by name first, then the first problems in full
        tabs = {}
        for x in probs:
            name = x.split(" at index_1[")[0]
            tabs[name] = tabs.get(name, 0) + 1
        listed = ", ".join(f"{k} ({v})" for k, v in tabs.items())
        return False, (f"{len(probs)} constraint{'s' if len(probs) != 1 else ''} fail, in "
                       f"{len(tabs)} table{'s' if len(tabs) != 1 else ''}: {listed}; " + "; ".join(probs[:6]))
    kinds = []
    nl, nf = len([c for c in cells if c in latches]), len([c for c in cells if c in flops])
    if nl:
        kinds.append(f"{nl} latch{'es' if nl != 1 else ''} (tol {criterion(s)['constraint_tol_ns']:g} ns)")
    if nf:
        kinds.append(f"{nf} flip-flop{'s' if nf != 1 else ''} (tol {flopbench.criterion(s)['constraint_tol_ns']:g} ns)")
    return True, (f"{len(work)} tables of {' and '.join(kinds)} x {len(cs)} corners, every table point: each value "
                  f"+ tol passes and - tol fails the capture criterion ({n} instances)")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default=None)
    ap.add_argument("--pex", default=None)
    ap.add_argument("--corners", default=None)
    a = ap.parse_args()
    return check(a.lib, a.pex, a.corners.split(",") if a.corners else None)


if __name__ == "__main__":
    main_wrapper("constraints", main)
