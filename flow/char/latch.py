"""Characterisation of APRON's D latches (spec [library] latch_cells, pins
from [library.latches]) on their Magic-extracted netlists; the Liberty text
of a latch cell. Called by flow/char/characterise.py.

Benches (every deck from this module; waveforms measured with
flow/char/measure.py):
  * D to Q while transparent: characterise.run_tran on the arc
    (Q, D, {G: 1}, positive_unate): G held at VDD, D ramps up then down,
    one instance per load, the full slew x load grid; it also gives the
    internal energy of the D-related arc, as for a logic cell.
  * G rising to Q (gq_deck): one instance per load, G at the table's
    input transition, D with the smallest index_1 transition. From a
    written 0 (G = 1, D = 0 at the operating point) G falls, D rises, then
    G rises: Q rises (cell_rise, rise_transition, rise_power). G falls, D
    falls, G rises: Q falls (cell_fall, fall_transition, fall_power). Each
    G rising edge owns a window of full ramp + GQ_SETTLE_NS.
  * Input capacitance: flow/char/pincap.py (every pin's edges from every
    state the latch can hold, transparent included), not these benches.
  * Leakage per state (leak_deck): the six states (D, G, Q) a positive
    latch can be in (G = 1 forces Q = D), one operating point each, with a
    .nodeset of the storage nodes at the state's stored value (a hold
    state has two operating points); Q must come out at the state's value.
    VDD times the current drawn from VDD, a current below spec
    [tolerance] leakage_floor_a written as 0. A transient does not serve:
    after a write the supply current of these cells decays slowly (about
    as 1/t: 2.9 nA at 10 ns, 0.9 nA at 30 ns, 9 pA at 3 us in apron_latq_1,
    typical, against 1.5 pA at the operating point).
    cell_leakage_power is the mean of the six states.
  * Constraints (constraint_deck, bisection): the criterion of spec
    [latch] (capture): D's new value is captured when Q lies within
    output_level_margin_v of that value at every sample from
    capture_settle_ns to capture_settle_ns + capture_window_ns after G's
    falling 50 % crossing (for a pulse: after its falling crossing).
      setup_falling: D changes (rise_constraint: 0 -> 1, fall_constraint:
        1 -> 0) with its 50 % crossing `value` before G's falling 50 %
        crossing, G having been 1 since t = 0; captured = pass.
      hold_falling: Q holds the old value written while G = 1; D changes
        `value` after G's falling crossing; pass = Q still holds the old
        value (the new value is NOT captured).
      min_pulse_width (G high): Q holds !v (written, then G = 0); D moves
        to v; a G pulse of 50 %-to-50 % width `value`; pass = v captured.
        Both v = 1 and v = 0 are bisected; the written value is the
        greater (greatest()).
    Indices: constrained pin transition (D; G for the pulse width) x
    related pin transition (G), both spec [latch] constraint_slew_index_ns.
    Bisection between the bracket of spec [latch] (its pass end must
    pass and its fail end must fail, or the point cannot be decided) by
    bisection_steps halvings; the written value is the final bracket's
    passing end, so value + tolerance passes and value - tolerance fails
    while the tolerance exceeds the final bracket width.
"""
import sys
from itertools import product
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import measure as ms  # noqa: E402
import ngspice as ng  # noqa: E402
from common import GateError, spec  # noqa: E402

GQ_SETTLE_NS = 12.0     # G->Q bench: window = full G ramp + this
GAP_NS = 1.0
TMAX_PS = 5.0     # step cap of the delay benches (10 ps moved a 45 ps transition by 4 %)
CONSTRAINT_T_NS = 8.0   # G's falling 50 % crossing (setup, hold) or the pulse's rising crossing
RELTOL = 1e-4             # the delay benches (as the logic cells')
RELTOL_CONSTRAINT = 1e-3  # the bisection benches: 1e-4 gave the same setup values to 0.1 ps
KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "mpw")


# ---- the specification -----------------------------------------------------------

def pins_of(cell, s=None):
    """(data, enable, output) of a latch from spec [library.latches]
    (cellinfo.latch_entry: the CDL's signal ports must be exactly these)."""
    import cellinfo
    e = cellinfo.latch_entry(cell, s)
    return e["data"], e["enable"], e["output"]


def params(s=None):
    """spec [latch], checked: every key present, the index increasing, the
    tolerance above the bisection's final bracket width."""
    s = spec() if s is None else s
    p = s.get("latch")
    if not p:
        raise GateError("spec [latch] missing")
    need = ("capture_settle_ns", "capture_window_ns", "constraint_slew_index_ns", "setup_bracket_ns",
            "hold_bracket_ns", "mpw_bracket_ns", "bisection_steps", "constraint_tol_ns")
    miss = [k for k in need if k not in p]
    if miss:
        raise GateError(f"spec [latch] lacks {miss}")
    xs = [float(x) for x in p["constraint_slew_index_ns"]]
    if len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise GateError(f"spec [latch] constraint_slew_index_ns {xs} does not increase strictly")
    if int(p["bisection_steps"]) < 1:
        raise GateError("spec [latch] bisection_steps must be at least 1")
    for k in ("setup_bracket_ns", "hold_bracket_ns", "mpw_bracket_ns"):
        lo, hi = p[k]
        if not hi > lo:
            raise GateError(f"spec [latch] {k} {p[k]}: not [fail end, pass end] with pass end > fail end")
        res = (hi - lo) / 2 ** int(p["bisection_steps"])
        if not p["constraint_tol_ns"] > res:
            raise GateError(f"spec [latch] constraint_tol_ns {p['constraint_tol_ns']} is not above the bisection "
                            f"resolution {res:.4g} ns of {k}")
    return p


def ramp(slew_ns, L):
    return slew_ns / ((L["slew_upper_pct"] - L["slew_lower_pct"]) / 100.0)


def pwl(points):
    """PWL text of [(t_ns, v)]; times must not decrease."""
    for (a, _), (b, _) in zip(points, points[1:]):
        if b < a:
            raise GateError(f"PWL times decrease: {points}")
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def edge(t50, r, v0, v1):
    """Two PWL points of a linear ramp from v0 to v1 of full length r whose
    50 % crossing is at t50."""
    return [(t50 - r / 2, v0), (t50 + r / 2, v1)]


def pulse(t_a, t_b, r, base, peak):
    """PWL points of a pulse from `base` to `peak` and back: ramps of full
    length r whose 50 % crossings are at t_a and t_b (width t_b - t_a).
    Narrower than its ramp, the two ramps meet at a tip short of `peak`
    (short of 50 % for a negative width); at -r or less there is no pulse
    (no points: the wave stays at `base`)."""
    if t_b - t_a >= r:
        return edge(t_a, r, base, peak) + edge(t_b, r, peak, base)
    if t_b - t_a > -r:
        h = 0.5 + (t_b - t_a) / (2 * r)
        return [(t_a - r / 2, base), ((t_a + t_b) / 2, base + h * (peak - base)), (t_b + r / 2, base)]
    return []


def instance(cell, ports, j, nodes):
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise GateError(f"tb_{cell}: extracted ports {missing} have no connection in the bench")
    return f"X{j} " + " ".join(nodes[p] for p in ports) + f" tb_{cell}"


# ---- G rising to Q -------------------------------------------------------------------

def gq_times(slew, L):
    """Times (ns) of the G->Q bench at one G transition: {t_gfall1, t_drise,
    t_grise1 (window 1 start), t_gfall2, t_dfall, t_grise2 (window 2 start),
    w (window), tstop} (ramp starts)."""
    rg = ramp(slew, L)
    rd = ramp(L["slew_index_ns"][0], L)
    w = rg + GQ_SETTLE_NS
    t = {"t_gfall1": 1.0}
    t["t_drise"] = t["t_gfall1"] + rg + GAP_NS
    t["t_grise1"] = t["t_drise"] + rd + GAP_NS
    t["t_gfall2"] = t["t_grise1"] + w + GAP_NS
    t["t_dfall"] = t["t_gfall2"] + rg + GAP_NS
    t["t_grise2"] = t["t_dfall"] + rd + GAP_NS
    t["tstop"] = t["t_grise2"] + w + GAP_NS
    t["w"], t["rg"], t["rd"] = w, rg, rd
    return t


def gq_deck(cell, c, netlist, ports, pins, slew, loads, L):
    d, g, q = pins
    t = gq_times(slew, L)
    v = c.vdd
    rg, rd = t["rg"], t["rd"]
    gw = pwl([(0, v), (t["t_gfall1"], v), (t["t_gfall1"] + rg, 0), (t["t_grise1"], 0), (t["t_grise1"] + rg, v),
              (t["t_gfall2"], v), (t["t_gfall2"] + rg, 0), (t["t_grise2"], 0), (t["t_grise2"] + rg, v),
              (t["tstop"], v)])
    dw = pwl([(0, 0), (t["t_drise"], 0), (t["t_drise"] + rd, v), (t["t_dfall"], v), (t["t_dfall"] + rd, 0),
              (t["tstop"], 0)])
    lines = [ng.header(c, f"APRON latch characterisation {cell} {g} rising to {q}, {g} transition {slew} ns"),
             f".include {netlist}"]
    saves = []
    for j, cl in enumerate(loads):
        nodes = {"VSS": "0", "VDD": f"vdd{j}", g: f"g{j}", d: f"d{j}", q: f"q{j}"}
        lines += [f"Vdd{j} vdd{j} 0 DC {v:g}", f"Vg{j} g{j} 0 {gw}", f"Vd{j} d{j} 0 {dw}", f"Cl{j} q{j} 0 {cl:g}p",
                  instance(cell, ports, j, nodes)]
        saves += [f"v(g{j})", f"v(q{j})", f"i(Vdd{j})", f"i(Vg{j})", f"i(Vd{j})"]
    lines += [f".option reltol={RELTOL:g} method=gear", f".tran 10p {t['tstop']:.6g}n 0 {TMAX_PS:g}p",
              ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines), t


def window_figures(tt, vin, vq, isup, v, ts, w, up, cl, L, static_ns, in_rising, where, margin, settled=True):
    """(delay, transition, energy) of the output edge in the window [ts,
    ts + w] (s) of an input edge (rising: in_rising): Q must end within
    margin of its rail (GateError naming `where` otherwise). Energy, with
    settled (the latches: as the logic cells'): the supply charge over the
    window times VDD, less the static current (mean over the last
    static_ns) times the window, less the load's C V^2 when Q rises.
    settled=False (the flip-flops' shorter windows, in which Q's tail may
    still draw current at the window's end): the supply charge times VDD
    less C V (Q's rise over the window), the charge the load took; the
    caller subtracts the static power of the final state (its operating
    point) times the window."""
    te = ts + w
    vend = ms.value_at(tt, vq, te)
    if abs(vend - (v if up else 0.0)) > margin:
        raise GateError(f"{where}: Q at {vend:.3f} V, not within {margin} V of {'VDD' if up else 'VSS'} at the end "
                        "of its window")
    dl, tr = ms.edge_times(tt, vin, vq, v, ts, te, in_rising, up, L["delay_threshold_pct"],
                           L["slew_lower_pct"], L["slew_upper_pct"])
    q_sup = ms.integral(tt, isup, ts, te)
    if not settled:
        return dl, tr, v * q_sup - (cl * 1e-12 * v * (vend - ms.value_at(tt, vq, ts)) if up else 0.0)
    i_end = ms.integral(tt, isup, te - static_ns * 1e-9, te) / (static_ns * 1e-9)
    e = v * q_sup - v * i_end * w - (cl * 1e-12 * v * v if up else 0.0)
    return dl, tr, e


def run_gq(job):
    cell, c, netlist, ports, pins, si, slew, loads, L, margin, static_ns, rdir = job
    deck, t = gq_deck(cell, c, netlist, ports, pins, slew, loads, L)
    res = ng.simulate(deck, rdir, name="gq")
    raw = ng.read_raw(res.raw)
    tt = ng.vec(raw, "time")
    v = c.vdd
    w = t["w"] * 1e-9
    out = []
    for j, cl in enumerate(loads):
        vg = ng.vec(raw, f"v(g{j})")
        vq = ng.vec(raw, f"v(q{j})")
        isup = -ng.vec(raw, f"i(vdd{j})")
        point = {}
        for key, ts, up in (("rise", t["t_grise1"] * 1e-9, True), ("fall", t["t_grise2"] * 1e-9, False)):
            dl, tr, e = window_figures(tt, vg, vq, isup, v, ts, w, up, cl, L, static_ns, True,
                                       f"{cell} {c.name} G slew {slew} load {cl}", margin)
            point[f"cell_{key}"] = dl
            point[f"{key}_transition"] = tr
            point[f"{key}_power"] = e
        out.append(point)
    return (cell, c.name, "gq", si), out


# ---- leakage per state ----------------------------------------------------------------

def states():
    """The six (D, G, Q) states of a positive latch: G = 1 forces Q = D."""
    return [(dv, gv, qv) for dv, gv, qv in product((0, 1), repeat=3) if not (gv == 1 and qv != dv)]


def when_text(pins, st):
    d, g, q = pins
    return "&".join(n if b else f"!{n}" for n, b in zip((d, g, q), st))


def storage_nets(cell, netlist, s=None):
    """[(net name in the extracted netlist, parity)] of the storage nodes of
    spec [storage.<cell>] nodes, in their order; parity 0 for the even
    positions (X0, X2: they hold Q) and 1 for the odd ones (X1, X3: they
    hold !Q), as in the schematics' storage loops (cdl/apron.cdl). Each
    node must name exactly one net."""
    import pex
    s = spec() if s is None else s
    nodes = s.get("storage", {}).get(cell, {}).get("nodes")
    if not nodes:
        raise GateError(f"{cell}: spec [storage.{cell}] names no storage node")
    found = pex.storage_node_names(netlist, cell, nodes)
    out = []
    for k, n in enumerate(nodes):
        if len(found[n]) != 1:
            raise GateError(f"{cell}: storage node {n} names {len(found[n])} nets in {Path(netlist).name}")
        out.append((found[n][0], k % 2))
    return out


def leak_deck(cell, c, netlist, ports, pins, nets):
    """Operating points of the six states, one instance each; the storage
    nodes get a .nodeset at the state's stored value so that the operating
    point of a hold state (G = 0) starts in that state (the result's Q is
    checked)."""
    d, g, q = pins
    v = c.vdd
    lines = [ng.header(c, f"APRON latch leakage {cell}"), f".include {netlist}"]
    saves = []
    for j, (dv, gv, qv) in enumerate(states()):
        nodes = {"VSS": "0", "VDD": f"vdd{j}", g: f"g{j}", d: f"d{j}", q: f"q{j}"}
        lines += [f"Vdd{j} vdd{j} 0 DC {v:g}", f"Vg{j} g{j} 0 DC {gv * v:g}", f"Vd{j} d{j} 0 DC {dv * v:g}",
                  instance(cell, ports, j, nodes)]
        lines.append(".nodeset " + " ".join(f"v(X{j}.{n})={(qv ^ par) * v:g}" for n, par in nets))
        saves += [f"v(q{j})", f"i(Vdd{j})"]
    lines += [".op", ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines)


def run_leak(job):
    cell, c, netlist, ports, pins, L, margin, static_ns, floor_fn, rdir = job
    nets = storage_nets(cell, netlist)
    res = ng.simulate(leak_deck(cell, c, netlist, ports, pins, nets), rdir, name="leak")
    raw = ng.read_raw(res.raw)
    out = []
    for j, st in enumerate(states()):
        vq = float(ng.vec(raw, f"v(q{j})")[0])
        if abs(vq - st[2] * c.vdd) > margin:
            raise GateError(f"{cell} {c.name}: leakage state {when_text(pins, st)}: Q at {vq:.3f} V")
        i = -float(ng.vec(raw, f"i(vdd{j})")[0])
        out.append((st, c.vdd * floor_fn(i, f"{cell} {c.name} state {when_text(pins, st)}")))
    return (cell, c.name, "leak"), out


# ---- constraints --------------------------------------------------------------------------

def constraint_points(kind, p):
    """[(i, j)] table points of a constraint kind: (D slew, G slew) for
    setup and hold, (G slew, direction v) for the pulse width."""
    n = len(p["constraint_slew_index_ns"])
    if kind == "mpw":
        return [(i, v) for i in range(n) for v in (1, 0)]
    return [(i, j) for i in range(n) for j in range(n)]


def bracket(kind, p):
    """(fail end, pass end) of a kind's bisection."""
    key = {"setup": "setup_bracket_ns", "hold": "hold_bracket_ns", "mpw": "mpw_bracket_ns"}[kind.split("_")[0]]
    lo, hi = p[key]
    return float(lo), float(hi)


def stimulus(kind, pt, value, v, L, p):
    """(G points, D points, new value expected at Q when the check passes,
    judge window start ns) of one constraint instance."""
    idx = p["constraint_slew_index_ns"]
    T = CONSTRAINT_T_NS
    settle = p["capture_settle_ns"]
    if kind == "mpw":
        i, dv = pt
        rg = ramp(idx[i], L)
        rd = ramp(L["slew_index_ns"][0], L)
        t_up = T
        t_dn = T + value
        g = [(0, v), (1.0, v), (1.0 + rd, 0)] + pulse(t_up, t_dn, rg, 0, v)
        dd = [(0, (1 - dv) * v), (3.0, (1 - dv) * v), (3.0 + rd, dv * v)]
        return g, dd, dv, t_dn + settle
    i, j = pt
    rd = ramp(idx[i], L)
    rg = ramp(idx[j], L)
    g = [(0, v)] + edge(T, rg, v, 0)
    rising = kind.endswith("rise")
    d0, d1 = (0.0, v) if rising else (v, 0.0)
    td = T - value if kind.startswith("setup") else T + value
    dd = [(0, d0)] + edge(td, rd, d0, d1)
    new = 1 if rising else 0
    want = new if kind.startswith("setup") else 1 - new
    return g, dd, want, T + settle


def constraint_deck(cell, c, netlist, ports, pins, kind, items, L, p):
    """A deck of one instance per (point, value) in items; returns (deck,
    [(want, window start, window end)]). Every instance starts with G = 1,
    so its storage nodes get a .nodeset at the value D writes at t = 0
    (storage_nets): without it the operating point of 18 DICE instances
    needed ngspice's fallback from gmin stepping (slow, D = 1), which the
    runner rejects as a warning."""
    d, g, q = pins
    v = c.vdd
    nets = storage_nets(cell, netlist)
    lines = [ng.header(c, f"APRON latch constraint {cell} {kind}"), f".include {netlist}"]
    saves, judge = [], []
    tstop = 0.0
    for j, (pt, value) in enumerate(items):
        gp, dp, want, w0 = stimulus(kind, pt, value, v, L, p)
        w1 = w0 + p["capture_window_ns"]
        tstop = max(tstop, w1)
        judge.append((want, w0, w1))
        nodes = {"VSS": "0", "VDD": "vdd", g: f"g{j}", d: f"d{j}", q: f"q{j}"}
        if gp[0][1] != v:
            raise GateError(f"{cell} {kind}: instance {j} does not start with {g} = 1")
        q0 = 1 if dp[0][1] > v / 2 else 0
        lines += [f"Vg{j} g{j} 0 {pwl(gp)}", f"Vd{j} d{j} 0 {pwl(dp)}", instance(cell, ports, j, nodes),
                  ".nodeset " + " ".join(f"v(X{j}.{n})={(q0 ^ par) * v:g}" for n, par in nets)]
        saves.append(f"v(q{j})")
    lines.insert(2, f"Vdd vdd 0 DC {v:g}")
    lines += [f".option reltol={RELTOL_CONSTRAINT:g} method=gear", f".tran 10p {tstop + GAP_NS:.6g}n",
              ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines), judge


def captured(t, vq, want, w0, w1, vdd, margin):
    """The capture criterion: every sample of Q in [w0, w1] (ns), and Q at
    both ends, within margin of want * vdd."""
    t = np.asarray(t)
    lo, hi = w0 * 1e-9, w1 * 1e-9
    sel = (t >= lo) & (t <= hi)
    vals = list(np.asarray(vq)[sel]) + [ms.value_at(t, vq, lo), ms.value_at(t, vq, hi)]
    target = want * vdd
    return all(abs(x - target) <= margin for x in vals)


def run_constraint_step(cell, c, netlist, ports, pins, kind, items, L, p, margin, rdir):
    deck, judge = constraint_deck(cell, c, netlist, ports, pins, kind, items, L, p)
    res = ng.simulate(deck, rdir, name="step")
    raw = ng.read_raw(res.raw)
    t = ng.vec(raw, "time")
    return [captured(t, ng.vec(raw, f"v(q{j})"), want, w0, w1, c.vdd, margin)
            for j, (want, w0, w1) in enumerate(judge)]


def bisect_kind(job):
    """Bisection of every point of one kind: {point: value (ns)} (the
    final bracket's passing end); a bracket end that does not behave as
    its end fails (the point cannot be decided)."""
    cell, c, netlist, ports, pins, kind, L, p, margin, rdir = job
    vals = bisect_points(constraint_points(kind, p), bracket(kind, p), int(p["bisection_steps"]),
                         lambda items, d: run_constraint_step(cell, c, netlist, ports, pins, kind, items, L, p,
                                                              margin, d),
                         Path(rdir), f"{cell} {c.name} {kind}", "spec [latch]")
    return (cell, c.name, kind), vals


def bisect_points(pts, br0, steps, step_fn, rdir, what, table):
    """{point: value} of a bisection of every point at once: step_fn(items,
    run folder) judges [(point, value)] (True: pass) in one deck. The
    bracket (fail end, pass end) (br0; or br0(point) when br0 is a
    function) is tried first at every point: a fail end that passes or a
    pass end that fails cannot decide the point (GateError naming `what`,
    the point and `table` (or table(point)), the specification's table to
    widen). Then `steps` halvings; the value is the final bracket's passing
    end."""
    brf = br0 if callable(br0) else (lambda pt: br0)
    tabf = table if callable(table) else (lambda pt: table)
    ok = step_fn([(pt, x) for pt in pts for x in brf(pt)], Path(rdir) / "bracket")
    for k, pt in enumerate(pts):
        lo, hi = brf(pt)
        if ok[2 * k] or not ok[2 * k + 1]:
            raise GateError(f"{what} point {pt}: the bracket [{lo}, {hi}] ns does not hold the "
                            f"boundary (at {lo}: {'pass' if ok[2 * k] else 'fail'}, at {hi}: "
                            f"{'pass' if ok[2 * k + 1] else 'fail'}); widen {tabf(pt)}")
    br = {pt: list(brf(pt)) for pt in pts}
    for step in range(steps):
        items = [(pt, (br[pt][0] + br[pt][1]) / 2) for pt in pts]
        res = step_fn(items, Path(rdir) / f"s{step:02d}")
        for (pt, x), good in zip(items, res):
            br[pt][1 if good else 0] = x
    return {pt: br[pt][1] for pt in pts}


# ---- jobs and data ----------------------------------------------------------------------

def jobs(cell, c, netlist, ports, L, margin, static_ns, floor_fn, rroot, s=None):
    """(long jobs, short jobs) of one latch at one corner: the constraint
    bisections (long: bisection_steps + 1 decks each), then the D->Q and
    G->Q transients per input transition and the leakage bench. Each job is
    (function, argument)."""
    import characterise as ch
    s = spec() if s is None else s
    p = params(s)
    pins = pins_of(cell, s)
    d, g, q = pins
    sp = [x for x in ch_signal_ports(cell)]
    inputs = [x for x, k in sp if k == "input"]
    outputs = [x for x, k in sp if k == "output"]
    rd = Path(rroot) / c.name / cell
    long_jobs = [(bisect_kind, (cell, c, netlist, ports, pins, k, L, p, margin, rd / k)) for k in KINDS]
    short = []
    arc = (q, d, {g: 1}, "positive_unate")
    for si, slew in enumerate(L["slew_index_ns"]):
        short.append((ch.run_tran, (cell, c, netlist, ports, inputs, outputs, arc, si, slew, L["load_index_pf"], L,
                                    margin, rd / f"dq_s{si}", {"settle_ns": GQ_SETTLE_NS, "tmax_ps": TMAX_PS})))
        short.append((run_gq, (cell, c, netlist, ports, pins, si, slew, L["load_index_pf"], L, margin, static_ns,
                               rd / f"gq_s{si}")))
    short.append((run_leak, (cell, c, netlist, ports, pins, L, margin, static_ns, floor_fn, rd / "leak")))
    return long_jobs, short


def ch_signal_ports(cell):
    import cellinfo
    return cellinfo.signal_ports(cell)


def collect(cell, c, results, L, s=None):
    """The data of one latch at one corner from the jobs' results
    {key: value}: {"kind": "latch", "pins" (CDL order), "latch_pins" (D, G,
    Q), "dq" and "gq" (tables by entry, rows by index_1), "leakage"
    [(state, W)], "constraints" {kind: {point: ns}}}; the input capacitances
    come from flow/char/pincap.py."""
    s = spec() if s is None else s
    pins = pins_of(cell, s)
    d, g, q = pins
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    out = {"kind": "latch", "pins": ch_signal_ports(cell), "latch_pins": pins}
    for name, key in (("dq", (q, d)), ("gq", "gq")):
        rows = {k: [] for k in keys}
        for si in range(len(L["slew_index_ns"])):
            pts = results[(cell, c.name, key, si)]
            for k in keys:
                rows[k].append([pt[k] for pt in pts])
        out[name] = rows
    out["leakage"] = results[(cell, c.name, "leak")]
    out["constraints"] = {k: results[(cell, c.name, k)] for k in KINDS}
    return out


def mpw_values(cons, n):
    """The pulse width per G transition index: the greater of writing 1
    and writing 0 (pair_greatest())."""
    return pair_greatest(cons["mpw"], n)


def pair_greatest(tab, n):
    """[the greater of tab[(i, 1)] and tab[(i, 0)] for each index i < n]
    (common.greatest): a pulse width written over its two cases."""
    from common import greatest
    return [greatest([tab[(i, 1)], tab[(i, 0)]]) for i in range(n)]


# ---- Liberty text ----------------------------------------------------------------------------

CONSTRAINT_TEMPLATE = "constraint_{n}x{n}"
MPW_TEMPLATE = "mpw_{n}"


def templates_text(p, ctmpl=CONSTRAINT_TEMPLATE, mtmpl=MPW_TEMPLATE):
    """The library-level templates of the constraint tables (2-D ctmpl,
    1-D mtmpl: names with {n}) over p's constraint_slew_index_ns (the
    latches' by default; flop.py passes its own names)."""
    import characterise as ch
    idx = p["constraint_slew_index_ns"]
    n = len(idx)
    return [f"  lu_table_template ({ctmpl.format(n=n)}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{ch.fmt_list(idx)}");',
            f'    index_2 ("{ch.fmt_list(idx)}");',
            "  }",
            f"  lu_table_template ({mtmpl.format(n=n)}) {{",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{ch.fmt_list(idx)}");',
            "  }"]


def header_text(p, margin):
    """Lines of the Liberty header comment that state the latch method and
    the constraint criterion (spec [latch])."""
    return [" * Latch cells: a latch group (IQ, IQN; enable and data_in from the specification's",
            " * [library.latches]); Q = IQ. D to Q while transparent (combinational,",
            " * positive_unate) and G rising to Q (rising_edge), each on the slew x load grid;",
            " * leakage_power per (D, G, Q) state; internal_power of both arcs. Input capacitance:",
            " * as below, from every (D, G, Q) state, transparent included.",
            " * Constraint criterion (capture, spec [latch]): D's new value is captured when Q lies",
            f" * within {margin:g} V of it at every sample from {p['capture_settle_ns']:g} ns to "
            f"{p['capture_settle_ns'] + p['capture_window_ns']:g} ns after G's",
            " * falling 50 % crossing. setup_falling: least time from D's 50 % crossing to G's falling",
            " * crossing that captures; hold_falling: least time from G's falling crossing to D's",
            " * crossing that keeps the old value; min_pulse_width: least 50 %-to-50 % width of a",
            " * G-high pulse that captures (the greater of writing 1 and 0; negative: a pulse whose",
            " * peak stays below 50 % still writes). Bisection by "
            f"{p['bisection_steps']} halvings of the brackets",
            f" * setup {p['setup_bracket_ns']}, hold {p['hold_bracket_ns']}, pulse {p['mpw_bracket_ns']} ns; "
            "the value written is the",
            " * final bracket's passing end. Constraint index: constraint_slew_index_ns (D x G)."]


def leakage_text(cell, leak, want, when_fn, u, what):
    """cell_leakage_power (the mean), the power pins and one leakage_power
    group per state of leak [(state, W)]; the states must be `want`."""
    import characterise as ch
    if sorted(st for st, _ in leak) != sorted(want):
        raise GateError(f"{cell}: leakage states {[st for st, _ in leak]}, {what} has the {len(want)} {want}")
    o = [f"    cell_leakage_power : {ch.fmt(ch.ms.mean(w for _, w in leak) / u['power'])};"]
    o += ch.pg_pins(4)
    for st, w in leak:
        o += ["    leakage_power () {", f"      value : {ch.fmt(w / u['power'])};",
              f'      when : "{when_fn(st)}";', '      related_pg_pin : "VDD";', "    }"]
    return o


def pin_head(pin, dirn):
    return [f"    pin ({pin}) {{", f"      direction : {dirn};",
            '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']


def input_cap_text(pin, figures, u, max_tran):
    """A comment listing every state's figure (pincap.comment_lines()),
    then capacitance (mean of rise and fall), rise_capacitance,
    fall_capacitance (each the greatest over the states, pincap.caps()) and
    max_transition of an input pin; figures {"rise": [(state, F)], "fall":
    [...]} (pincap.collect()). The four entries are the last four lines."""
    import characterise as ch
    import pincap
    cr, cf = pincap.caps({pin: figures})[pin]
    return pincap.comment_lines(pin, figures, u) + [f"      capacitance : {ch.fmt((cr + cf) / 2 / u['cap'])};",
            f"      rise_capacitance : {ch.fmt(cr / u['cap'])};",
            f"      fall_capacitance : {ch.fmt(cf / u['cap'])};",
            f"      max_transition : {ch.fmt(max_tran)};"]


def grid_rows(tab, L, scale):
    """Rows of a slew x load table {row index: [values]} divided by scale."""
    return [[tab[i][j] / scale for j in range(len(L["load_index_pf"]))] for i in range(len(L["slew_index_ns"]))]


def arc_text(rel, sense, ttype, tabs, keys, L, tscale):
    """A timing group of delay tables (keys of tabs) on the slew x load grid."""
    import characterise as ch
    slews, loads = L["slew_index_ns"], L["load_index_pf"]
    o = ["      timing () {", f'        related_pin : "{rel}";', f"        timing_sense : {sense};",
         f"        timing_type : {ttype};"]
    for k in keys:
        o += ch.table_text(k, f"delay_{len(slews)}x{len(loads)}", slews, loads, grid_rows(tabs[k], L, tscale), 8)
    return o + ["      }"]


def power_text(rel, tabs, keys, L, escale):
    """An internal_power group of energy tables (keys of tabs)."""
    import characterise as ch
    slews, loads = L["slew_index_ns"], L["load_index_pf"]
    o = ["      internal_power () {", f'        related_pin : "{rel}";', '        related_pg_pin : "VDD";']
    for k in keys:
        o += ch.table_text(k, f"energy_{len(slews)}x{len(loads)}", slews, loads, grid_rows(tabs[k], L, escale), 8)
    return o + ["      }"]


def constraint_group(related, ttype, tables, tmpl, idx, ns):
    """A timing group of 2-D constraint tables [(name, {(i, j): ns})]
    on template tmpl, values scaled by ns."""
    import characterise as ch
    n = len(idx)
    o = ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {ttype};"]
    for cname, tab in tables:
        rows = [[tab[(i, j)] * ns for j in range(n)] for i in range(n)]
        o += ch.table_text(cname, tmpl, idx, idx, rows, 8)
    return o + ["      }"]


def mpw_group(pin, tables, tmpl, idx, ns):
    """A min_pulse_width timing group of 1-D tables [(name, [ns per
    index])] on template tmpl."""
    import characterise as ch
    o = ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
    for cname, vals in tables:
        o += [f"        {cname} ({tmpl}) {{", f'          index_1 ("{ch.fmt_list(idx)}");',
              "          values ( \\", f'            "{ch.fmt_list([x * ns for x in vals])}" \\', "          );",
              "        }"]
    return o + ["      }"]


def cell_text(cell, d, u, L, p, max_tran, max_cap):
    """The body of a latch cell after its area."""
    import characterise as ch
    dp, gp, qp = d["latch_pins"]
    tscale, escale = u["time"], u["cap"]
    idx = p["constraint_slew_index_ns"]
    n = len(idx)
    ns = 1e-9 / tscale
    o = leakage_text(cell, d["leakage"], states(), lambda st: when_text(d["latch_pins"], st), u, "a latch")
    o += ['    latch ("IQ","IQN") {', f'      enable : "{gp}";', f'      data_in : "{dp}";', "    }"]
    if sorted(x for x, _ in d["pins"]) != sorted([qp, dp, gp]):
        raise GateError(f"{cell}: CDL pins {d['pins']}, the latch pins {d['latch_pins']}")
    cons = d["constraints"]
    for pin, dirn in d["pins"]:
        o += pin_head(pin, dirn)
        if pin == qp:
            o += ['      function : "IQ";', f"      max_capacitance : {ch.fmt(max_cap)};"]
            for rel, key, ttype, sense in ((dp, "dq", "combinational", "positive_unate"),
                                           (gp, "gq", "rising_edge", "non_unate")):
                o += arc_text(rel, sense, ttype, d[key],
                              ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), L, tscale)
            for rel, key in ((dp, "dq"), (gp, "gq")):
                o += power_text(rel, d[key], ("rise_power", "fall_power"), L, escale)
        else:
            o += input_cap_text(pin, d["cap_states"][pin], u, max_tran)
            if pin == gp:
                o.insert(len(o) - 4, "      clock : true;")
                o += mpw_group(gp, [("rise_constraint", mpw_values(cons, n))], MPW_TEMPLATE.format(n=n), idx, ns)
            else:
                for ttype, kind in (("setup_falling", "setup"), ("hold_falling", "hold")):
                    o += constraint_group(gp, ttype, [(c_, cons[f"{kind}_{e_}"]) for c_, e_ in
                                                      (("rise_constraint", "rise"), ("fall_constraint", "fall"))],
                                          CONSTRAINT_TEMPLATE.format(n=n), idx, ns)
        o.append("    }")
    return o
