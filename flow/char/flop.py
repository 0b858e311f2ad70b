"""Characterisation of APRON's D flip-flops (spec [library] flop_cells:
positive edge, active-low asynchronous reset; pins from [library.flops]) on
their Magic-extracted netlists; the Liberty text of a flip-flop cell, in the
kit's form (sg13g2_dfrbpq_1: an ff group with clocked_on, next_state and
clear). Called by flow/char/characterise.py; built like flow/char/latch.py,
whose helpers (ramps, PWL text, pulses, the capture criterion, bisection)
it uses.

Storage nodes: spec [flop.nodes] gives, for each node of spec
[storage.<cell>], the stage value it holds: "master" or "slave" (the
stage's value, which is D's after a capture) or "!master" / "!slave" (its
complement). In a steady state (CLK, D, RESET_B, Q) with RESET_B = 1 the
slave holds Q, and the master holds D while CLK = 0 (transparent) and Q
while CLK = 1; with RESET_B = 0 the slave holds 0, and the master holds 0
in the cells of spec [flop] master_reset_cells (their reset forces the
master in both clock phases); in the others it is left to the solver
(apron_dfrq_1's master follows D while CLK = 0). Decks give the storage
nodes a .nodeset at these values, as the latches' decks do.

Benches (every deck from this module; waveforms measured with
flow/char/measure.py; RESET_B = 1 unless said):
  * CLK rising to Q (ckq_deck): one instance per load, CLK at the table's
    input transition, D with the least index_1 transition. From the state
    CLK = 1, D = 0, Q = 0: D rises (CLK = 1: the master holds), CLK falls
    (the master takes D), CLK rises: Q
    rises (cell_rise, rise_transition, rise_power); D falls, CLK falls,
    CLK rises: Q falls (cell_fall, fall_transition, fall_power). Each CLK
    edge owns a window of full ramp + CKQ_SETTLE_NS. Energy: VDD times the
    supply charge over the window, less C VDD times Q's rise over the
    window (the charge the load took), less the static power of the
    window's final state (its operating point, the leakage bench) times
    the window: these windows are shorter than the logic cells', and at
    the greatest load Q's tail still draws current at their end (13 uA in
    apron_dfrq_1, slow, 0.2 pF), so the static current is not read there.
  * RESET_B falling to Q (clear_deck): Q = 1 (D = 1) with CLK = 0 and,
    in a second instance, with CLK = 1, one pair per load; RESET_B falls at
    the table's transition: Q falls (cell_fall, fall_transition,
    fall_power of the clear arc, energy as above with the final state's
    static power); then RESET_B rises (Q stays 0). Each figure written is the greater of the two clock phases
    (greatest()).
  * Input capacitance: flow/char/pincap.py (every pin's edges from every
    state the cell can hold), not these benches.
  * Leakage per state (leak_deck): the twelve states (CLK, D, RESET_B, Q)
    of the kit's sg13g2_dfrbpq_1 (RESET_B = 0 forces Q = 0), one
    operating point each with the .nodeset above; Q, and every storage
    node the state fixes (all with RESET_B = 1; with RESET_B = 0 the
    slave's, and the master's in a cell of master_reset_cells), must come out within output_level_margin_v of the state's
    value. VDD times the current drawn from VDD (below spec [tolerance]
    leakage_floor_a: 0). cell_leakage_power is the mean of the twelve.
  * Constraints (constraint_deck, bisection): the capture criterion of
    spec [flop]: Q holds a value when it lies within output_level_margin_v
    of it at every sample from capture_settle_ns to capture_settle_ns +
    capture_window_ns after the judged edge's 50 % crossing (the later of
    CLK's and RESET_B's for recovery and removal, the pulse's second
    crossing for a pulse width). Each instance's first edge starts at
    START_NS (its CLK crossing as early as that allows).
      setup_rising: from CLK = 0, D = Q = d0 (the old value), D moves to
        !d0 (rise_constraint: 0 -> 1, fall_constraint: 1 -> 0) with its
        50 % crossing `value` before CLK's rising crossing; the new value
        captured = pass.
      hold_rising: from CLK = 0, D = d0, Q = !d0, D moves to !d0 `value`
        after CLK's rising crossing; Q = d0 (the old value captured, not
        the new one) = pass.
      recovery_rising: from reset (RESET_B = 0, CLK = 0, D = 1, Q = 0),
        RESET_B rises `value` before CLK rises; the edge captures 1 = pass.
      removal_rising: the same start; RESET_B rises `value` after CLK
        rises; Q stays 0 (reset held through the edge) = pass.
      min_pulse_width of CLK, high (rise_constraint): from CLK = 0, D = v,
        Q = !v (the master holds v), a CLK-high pulse of 50 %-to-50 %
        width `value`; v captured = pass. Low (fall_constraint): from
        CLK = 1, D = v, Q = !v (the master holds !v), a CLK-low pulse;
        v captured at its rising crossing = pass. Both v = 1 and v = 0
        are bisected, and the value written is the greater (greatest()):
        a full capture needs both pulses.
      min_pulse_width of RESET_B (fall_constraint): from D = Q = 1, a
        RESET_B-low pulse of width `value`; Q = 0 = pass; with CLK = 0 and
        with CLK = 1 (then the master must be reset too, or the slave
        takes its 1 back), the greater written.
    Indices: constrained pin transition (D, or RESET_B) x related pin
    transition (CLK), both spec [flop] constraint_slew_index_ns; a pulse
    width per its pin's transition. Bisection between the brackets of spec
    [flop] by bisection_steps halvings (latch.bisect_points: a bracket end
    that does not behave as its end cannot decide the point); the written
    value is the final bracket's passing end. Every point of every kind of
    one cell and corner is bisected at once: each step is a set of decks of
    at most CHUNK instances (one instance per point).
Each deck's operating point must converge without ngspice's gmin or source
stepping (simulate()): that fallback drops the .nodeset.
"""
import sys
from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import latch  # noqa: E402  (ramps, PWL, pulses, the capture criterion, bisection)
import measure as ms  # noqa: E402
import ngspice as ng  # noqa: E402
from common import GateError, greatest, spec  # noqa: E402

CKQ_SETTLE_NS = 6.0     # delay benches: window of an edge that moves Q = full ramp + this
MASTER_SETTLE_NS = 3.0  # CLK->Q bench: after CLK falls, full ramp + this for the master to take D
GAP_NS = 1.0
TMAX_PS = 5.0           # step cap of the delay benches (as the latches')
RELTOL = 1e-4           # the delay benches (as the logic cells')
RELTOL_CONSTRAINT = 1e-3  # the bisection benches (as the latches')
# Newton iterations of the operating point before ngspice falls back to gmin
# stepping (default 100): the twelve leakage states of apron_dfrq_1 in one
# deck did not converge in 100, and the fallback drops the .nodeset (every
# hold state then came out at Q = 0); 500 converged.
OP_ITL1 = 500
KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal",
         "mpw_high", "mpw_low", "mpw_reset")
STAGES = ("master", "!master", "slave", "!slave")


def simulate(deck, rdir, name):
    """ng.simulate, then the raw data; a run whose operating point fell
    back to gmin or source stepping cannot be trusted here (the fallback
    drops the .nodeset, so a hold state may come out in the other state):
    GateError."""
    res = ng.simulate(deck, rdir, name=name)
    bad = [l.strip() for l in res.log.splitlines() if "stepping" in l.lower()]
    if bad:
        raise GateError(f"{Path(rdir) / name}.cir: the operating point fell back to {bad[0]!r}, which drops the "
                        ".nodeset of the storage nodes")
    return ng.read_raw(res.raw)


# ---- the specification -----------------------------------------------------------

def pins_of(cell, s=None):
    """(data, clock, reset_b, output) of a flip-flop (cellinfo.flop_entry)."""
    import cellinfo
    e = cellinfo.flop_entry(cell, s)
    return e["data"], e["clock"], e["reset_b"], e["output"]


def params(s=None):
    """spec [flop], checked: every key present, the index increasing, each
    bracket [fail end, pass end] with pass end > fail end, the tolerance
    above every bracket's final width."""
    s = spec() if s is None else s
    p = s.get("flop")
    if not p:
        raise GateError("spec [flop] missing")
    need = ("capture_settle_ns", "capture_window_ns", "constraint_slew_index_ns", "setup_bracket_ns",
            "hold_bracket_ns", "recovery_bracket_ns", "removal_bracket_ns", "clock_mpw_bracket_ns",
            "reset_mpw_bracket_ns", "bisection_steps", "constraint_tol_ns", "nodes")
    miss = [k for k in need if k not in p]
    if miss:
        raise GateError(f"spec [flop] lacks {miss}")
    xs = [float(x) for x in p["constraint_slew_index_ns"]]
    if len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise GateError(f"spec [flop] constraint_slew_index_ns {xs} does not increase strictly")
    if int(p["bisection_steps"]) < 1:
        raise GateError("spec [flop] bisection_steps must be at least 1")
    for k in BRACKETS.values():
        lo, hi = p[k]
        if not hi > lo:
            raise GateError(f"spec [flop] {k} {p[k]}: not [fail end, pass end] with pass end > fail end")
        res = (hi - lo) / 2 ** int(p["bisection_steps"])
        if not p["constraint_tol_ns"] > res:
            raise GateError(f"spec [flop] constraint_tol_ns {p['constraint_tol_ns']} is not above the bisection "
                            f"resolution {res:.4g} ns of {k}")
    return p


BRACKETS = {"setup": "setup_bracket_ns", "hold": "hold_bracket_ns", "recovery": "recovery_bracket_ns",
            "removal": "removal_bracket_ns", "mpw_high": "clock_mpw_bracket_ns", "mpw_low": "clock_mpw_bracket_ns",
            "mpw_reset": "reset_mpw_bracket_ns"}


def bracket(kind, p):
    """(fail end, pass end) of a kind's bisection."""
    lo, hi = p[bracket_key(kind)]
    return float(lo), float(hi)


def stage_nodes(cell, netlist, s=None):
    """[(net name in the extracted netlist, stage, inverted)] of the storage
    nodes of spec [storage.<cell>] from spec [flop.nodes] (stage "master"
    or "slave"; inverted for "!master" / "!slave"). Every storage node must
    have one entry and name exactly one net; an entry of no storage node,
    or a stage with no node, cannot run."""
    import pex
    s = spec() if s is None else s
    nodes = s.get("storage", {}).get(cell, {}).get("nodes")
    if not nodes:
        raise GateError(f"{cell}: spec [storage.{cell}] names no storage node")
    tab = params(s)["nodes"].get(cell)
    if not tab:
        raise GateError(f"{cell}: spec [flop.nodes] has no entry")
    if sorted(tab) != sorted(nodes):
        raise GateError(f"{cell}: spec [flop.nodes] names {sorted(tab)}, spec [storage.{cell}] nodes {sorted(nodes)}")
    bad = {n: v for n, v in tab.items() if v not in STAGES}
    if bad:
        raise GateError(f"{cell}: spec [flop.nodes] {bad}: each node is one of {STAGES}")
    for st in ("master", "slave"):
        if not any(v.lstrip("!") == st for v in tab.values()):
            raise GateError(f"{cell}: spec [flop.nodes] names no {st} node")
    found = pex.storage_node_names(netlist, cell, nodes)
    out = []
    for n in nodes:
        if len(found[n]) != 1:
            raise GateError(f"{cell}: storage node {n} names {len(found[n])} nets in {Path(netlist).name}")
        out.append((found[n][0], tab[n].lstrip("!"), tab[n].startswith("!")))
    return out


def resets_master(cell, s=None):
    """True if spec [flop] master_reset_cells names the cell: its reset
    forces the master to 0 in both clock phases."""
    s = spec() if s is None else s
    return cell in s.get("flop", {}).get("master_reset_cells", [])


def stage_values(st, master_reset=False):
    """{"master": 0|1|None, "slave": 0|1} of a steady state (clk, d, rb, q):
    the slave holds Q; the master D while CLK = 0, Q while CLK = 1; under
    reset (rb = 0) the slave holds 0 and the master holds 0 in a cell whose
    reset forces the master (master_reset, spec [flop] master_reset_cells),
    else it is left to the solver (None)."""
    clk, d, rb, q = st
    if rb == 0:
        return {"master": 0 if master_reset else None, "slave": 0}
    return {"master": d if clk == 0 else q, "slave": q}


def nodeset(j, nets, st, v, cell):
    """The .nodeset line of instance j of `cell` in steady state st (empty: none)."""
    sv = stage_values(st, resets_master(cell))
    parts = [f"v(X{j}.{n})={(sv[stg] ^ inv) * v:g}" for n, stg, inv in nets if sv[stg] is not None]
    return ".nodeset " + " ".join(parts) if parts else ""


# ---- CLK rising to Q -----------------------------------------------------------------

def ckq_times(slew, L):
    """Times (ns, ramp starts) of the CLK->Q bench at one CLK transition."""
    rc = latch.ramp(slew, L)
    rd = latch.ramp(L["slew_index_ns"][0], L)
    w = rc + CKQ_SETTLE_NS
    t = {"t_drise": 1.0}
    t["t_cfall1"] = t["t_drise"] + rd + GAP_NS
    t["t_crise1"] = t["t_cfall1"] + rc + MASTER_SETTLE_NS
    t["t_dfall"] = t["t_crise1"] + w + GAP_NS
    t["t_cfall2"] = t["t_dfall"] + rd + GAP_NS
    t["t_crise2"] = t["t_cfall2"] + rc + MASTER_SETTLE_NS
    t["tstop"] = t["t_crise2"] + w + GAP_NS
    t["w"], t["rc"], t["rd"] = w, rc, rd
    return t


def ckq_deck(cell, c, netlist, ports, pins, slew, loads, L, nets):
    d, ck, rb, q = pins
    t = ckq_times(slew, L)
    v = c.vdd
    rc, rd = t["rc"], t["rd"]
    cw = latch.pwl([(0, v), (t["t_cfall1"], v), (t["t_cfall1"] + rc, 0), (t["t_crise1"], 0),
                    (t["t_crise1"] + rc, v), (t["t_cfall2"], v), (t["t_cfall2"] + rc, 0), (t["t_crise2"], 0),
                    (t["t_crise2"] + rc, v), (t["tstop"], v)])
    dw = latch.pwl([(0, 0), (t["t_drise"], 0), (t["t_drise"] + rd, v), (t["t_dfall"], v),
                    (t["t_dfall"] + rd, 0), (t["tstop"], 0)])
    lines = [ng.header(c, f"APRON flip-flop characterisation {cell} {ck} rising to {q}, {ck} transition {slew} ns"),
             f".include {netlist}"]
    saves = []
    for j, cl in enumerate(loads):
        nodes = {"VSS": "0", "VDD": f"vdd{j}", ck: f"ck{j}", d: f"d{j}", rb: f"rb{j}", q: f"q{j}"}
        lines += [f"Vdd{j} vdd{j} 0 DC {v:g}", f"Vrb{j} rb{j} 0 DC {v:g}", f"Vck{j} ck{j} 0 {cw}",
                  f"Vd{j} d{j} 0 {dw}", f"Cl{j} q{j} 0 {cl:g}p", latch.instance(cell, ports, j, nodes),
                  nodeset(j, nets, (1, 0, 1, 0), v, cell)]
        saves += [f"v(ck{j})", f"v(q{j})", f"i(Vdd{j})", f"i(Vck{j})", f"i(Vd{j})"]
    lines += [f".option reltol={RELTOL:g} method=gear itl1={OP_ITL1}", f".tran 10p {t['tstop']:.6g}n 0 {TMAX_PS:g}p",
              ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines), t


def run_ckq(job):
    cell, c, netlist, ports, pins, si, slew, loads, L, margin, static_ns, rdir = job
    nets = stage_nodes(cell, netlist)
    deck, t = ckq_deck(cell, c, netlist, ports, pins, slew, loads, L, nets)
    raw = simulate(deck, rdir, "ckq")
    tt = ng.vec(raw, "time")
    v = c.vdd
    w = t["w"] * 1e-9
    out = []
    for j, cl in enumerate(loads):
        vc, vq = ng.vec(raw, f"v(ck{j})"), ng.vec(raw, f"v(q{j})")
        isup = -ng.vec(raw, f"i(vdd{j})")
        point = {}
        for key, ts, up in (("rise", t["t_crise1"] * 1e-9, True), ("fall", t["t_crise2"] * 1e-9, False)):
            dl, tr, e = latch.window_figures(tt, vc, vq, isup, v, ts, w, up, cl, L, static_ns, True,
                                             f"{cell} {c.name} CLK slew {slew} load {cl}", margin, settled=False)
            point[f"cell_{key}"], point[f"{key}_transition"], point[f"{key}_power"] = dl, tr, e
        point["window_s"] = w
        out.append(point)
    return (cell, c.name, "ckq", si), out


# ---- RESET_B falling to Q (clear) ---------------------------------------------------------

def clear_deck(cell, c, netlist, ports, pins, slew, loads, L, nets):
    """Two instances per load (k = 2 * load + phase, CLK = phase), Q = 1;
    RESET_B falls at t1 and rises at t2."""
    d, ck, rb, q = pins
    r = latch.ramp(slew, L)
    w = r + CKQ_SETTLE_NS
    t1 = 1.0
    t2 = t1 + w + GAP_NS
    tstop = t2 + r + GAP_NS + GAP_NS
    v = c.vdd
    rw = latch.pwl([(0, v), (t1, v), (t1 + r, 0), (t2, 0), (t2 + r, v), (tstop, v)])
    lines = [ng.header(c, f"APRON flip-flop characterisation {cell} {rb} falling to {q}, transition {slew} ns"),
             f".include {netlist}"]
    saves = []
    for j, cl in enumerate(loads):
        for ph in (0, 1):
            k = 2 * j + ph
            nodes = {"VSS": "0", "VDD": f"vdd{k}", ck: f"ck{k}", d: f"d{k}", rb: f"rb{k}", q: f"q{k}"}
            lines += [f"Vdd{k} vdd{k} 0 DC {v:g}", f"Vck{k} ck{k} 0 DC {ph * v:g}", f"Vd{k} d{k} 0 DC {v:g}",
                      f"Vrb{k} rb{k} 0 {rw}", f"Cl{k} q{k} 0 {cl:g}p", latch.instance(cell, ports, k, nodes),
                      nodeset(k, nets, (ph, 1, 1, 1), v, cell)]
            saves += [f"v(rb{k})", f"v(q{k})", f"i(Vdd{k})", f"i(Vrb{k})"]
    lines += [f".option reltol={RELTOL:g} method=gear itl1={OP_ITL1}", f".tran 10p {tstop:.6g}n 0 {TMAX_PS:g}p",
              ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines), {"t1": t1, "t2": t2, "w": w, "r": r}


def run_clear(job):
    cell, c, netlist, ports, pins, si, slew, loads, L, margin, static_ns, rdir = job
    nets = stage_nodes(cell, netlist)
    deck, t = clear_deck(cell, c, netlist, ports, pins, slew, loads, L, nets)
    raw = simulate(deck, rdir, "clear")
    tt = ng.vec(raw, "time")
    v = c.vdd
    w = t["w"] * 1e-9
    out = []
    for j, cl in enumerate(loads):
        per = []
        for ph in (0, 1):
            k = 2 * j + ph
            vr, vq = ng.vec(raw, f"v(rb{k})"), ng.vec(raw, f"v(q{k})")
            isup, ir = -ng.vec(raw, f"i(vdd{k})"), -ng.vec(raw, f"i(vrb{k})")
            ts = t["t1"] * 1e-9
            q0 = ms.value_at(tt, vq, ts)
            if abs(q0 - v) > margin:
                raise GateError(f"{cell} {c.name} clear bench CLK={ph} load {cl}: Q at {q0:.3f} V before RESET_B "
                                "falls, not 1")
            dl, tr, e = latch.window_figures(tt, vr, vq, isup, v, ts, w, False, cl, L, static_ns, False,
                                             f"{cell} {c.name} RESET_B slew {slew} CLK={ph} load {cl}", margin,
                                             settled=False)
            t2 = t["t2"] * 1e-9
            qe = ms.value_at(tt, vq, tt[-1])
            if abs(qe) > margin:
                raise GateError(f"{cell} {c.name} clear bench CLK={ph} load {cl}: Q at {qe:.3f} V after RESET_B "
                                "rises, not 0")
            per.append({"cell_fall": dl, "fall_transition": tr, "fall_power": e, "window_s": w})
        out.append(per)
    return (cell, c.name, "clear", si), out


def worst_phase(per):
    """One clear-bench point from its two clock phases [CLK = 0, CLK = 1]:
    delay, transition and energy the greater of the two (greatest())."""
    return {k: greatest([x[k] for x in per]) for k in ("cell_fall", "fall_transition", "fall_power")}


# ---- leakage per state ----------------------------------------------------------------

def states():
    """The twelve (CLK, D, RESET_B, Q) states of the kit's sg13g2_dfrbpq_1:
    RESET_B = 0 forces Q = 0."""
    return [(ck, d, rb, q) for ck, d, rb, q in product((0, 1), repeat=4) if not (rb == 0 and q == 1)]


def when_text(pins, st):
    """The `when` of a state over CLK, D, RESET_B, Q (the kit's order)."""
    d, ck, rb, q = pins
    return "&".join(n if b else f"!{n}" for n, b in zip((ck, d, rb, q), st))


def leak_deck(cell, c, netlist, ports, pins, nets):
    d, ck, rb, q = pins
    v = c.vdd
    lines = [ng.header(c, f"APRON flip-flop leakage {cell}"), f".include {netlist}"]
    saves = []
    for j, st in enumerate(states()):
        ckv, dv, rbv, _ = st
        nodes = {"VSS": "0", "VDD": f"vdd{j}", ck: f"ck{j}", d: f"d{j}", rb: f"rb{j}", q: f"q{j}"}
        lines += [f"Vdd{j} vdd{j} 0 DC {v:g}", f"Vck{j} ck{j} 0 DC {ckv * v:g}", f"Vd{j} d{j} 0 DC {dv * v:g}",
                  f"Vrb{j} rb{j} 0 DC {rbv * v:g}", latch.instance(cell, ports, j, nodes), nodeset(j, nets, st, v, cell)]
        saves += [f"v(q{j})", f"i(Vdd{j})"] + [f"v(X{j}.{n})" for n, _, _ in nets]
    lines += [f".option itl1={OP_ITL1}", ".op", ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines)


def run_leak(job):
    cell, c, netlist, ports, pins, L, margin, static_ns, floor_fn, rdir = job
    nets = stage_nodes(cell, netlist)
    raw = simulate(leak_deck(cell, c, netlist, ports, pins, nets), rdir, "leak")
    out = []
    mr = resets_master(cell)
    for j, st in enumerate(states()):
        where = f"{cell} {c.name}: leakage state {when_text(pins, st)}"
        vq = float(ng.vec(raw, f"v(q{j})")[0])
        if abs(vq - st[3] * c.vdd) > margin:
            raise GateError(f"{where}: Q at {vq:.3f} V")
        sv = stage_values(st, mr)
        for n, stg, inv in nets:
            if sv[stg] is None:
                continue
            x = float(ng.vec(raw, f"v(X{j}.{n})".lower())[0])
            if abs(x - (sv[stg] ^ inv) * c.vdd) > margin:
                raise GateError(f"{where}: storage node {n} at {x:.3f} V, spec [flop.nodes] gives "
                                f"{'!' if inv else ''}{stg} = {sv[stg] ^ inv}")
        i = -float(ng.vec(raw, f"i(vdd{j})")[0])
        out.append((st, c.vdd * floor_fn(i, where)))
    return (cell, c.name, "leak"), out


# ---- constraints --------------------------------------------------------------------------

def constraint_points(kind, p):
    """[(i, j)] table points of a kind: (constrained pin slew, CLK slew)
    for setup, hold, recovery and removal; (pin slew, v) for a pulse width
    (v: the value written, 1 or 0, for CLK; the clock phase for RESET_B)."""
    n = len(p["constraint_slew_index_ns"])
    if kind.startswith("mpw"):
        return [(i, v) for i in range(n) for v in (1, 0)]
    return [(i, j) for i in range(n) for j in range(n)]


def stimulus(kind, pt, value, v, L, p):
    """({"ck", "d", "rb": PWL points} of CLK, D and RESET_B, the starting
    state (clk, d, rb, q), Q's value when the check passes, judge window
    start ns) of one constraint instance. Each instance's first edge starts
    at START_NS: its CLK crossing (or its pulse's first crossing) T is as
    early as that allows."""
    idx = p["constraint_slew_index_ns"]
    settle = p["capture_settle_ns"]
    i, j = pt
    if kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal"):
        rx, rc = latch.ramp(idx[i], L), latch.ramp(idx[j], L)
        before = kind.startswith("setup") or kind == "recovery"
        lead = value if before else -value   # how far the constrained pin's crossing comes before CLK's
        T = START_NS + max(rc / 2, rx / 2 + lead)
        tx = T - lead
        ck = [(0, 0)] + latch.edge(T, rc, 0, v)
        if kind in ("recovery", "removal"):
            w = {"ck": ck, "d": [(0, v)], "rb": [(0, 0)] + latch.edge(tx, rx, 0, v)}
            return w, (0, 1, 0, 0), 1 if kind == "recovery" else 0, max(T, tx) + settle
        d0 = 0 if kind.endswith("rise") else 1
        w = {"ck": ck, "rb": [(0, v)], "d": [(0, d0 * v)] + latch.edge(tx, rx, d0 * v, (1 - d0) * v)}
        start = (0, d0, 1, d0 if before else 1 - d0)
        return w, start, (1 - d0) if before else d0, max(T, tx) + settle
    r = latch.ramp(idx[i], L)
    T = START_NS + r / 2
    end = T + max(value, 0) + settle
    if kind == "mpw_high":
        w = {"ck": [(0, 0)] + latch.pulse(T, T + value, r, 0, v), "d": [(0, j * v)], "rb": [(0, v)]}
        return w, (0, j, 1, 1 - j), j, end
    if kind == "mpw_low":
        w = {"ck": [(0, v)] + latch.pulse(T, T + value, r, v, 0), "d": [(0, j * v)], "rb": [(0, v)]}
        return w, (1, j, 1, 1 - j), j, end
    if kind == "mpw_reset":
        w = {"ck": [(0, j * v)], "d": [(0, v)], "rb": [(0, v)] + latch.pulse(T, T + value, r, v, 0)}
        return w, (j, 1, 1, 1), 0, end
    raise GateError(f"unknown flip-flop constraint kind {kind!r}")


START_NS = 1.0          # a constraint instance's first edge starts here
# Instances per constraint deck. Every instance's edges fall at their own
# times, and each edge sets small time steps for the whole deck, so a
# deck's run time grows faster than its instance count: the 68 instances
# of apron_dice_dfrq_1's bracket deck (slow) took 99 s in one deck, 17 of
# them 10.3 s, 8 of them 3.0 s, 2 of them 0.85 s (0.4 s of it ngspice's
# start).
CHUNK = 8
CONSTRAINT_TSTEP_PS = 50.0  # .tran step of the bisection benches (ngspice's largest step when smaller than span / 50)


def constraint_deck(cell, c, netlist, ports, pins, items, L, p, nets):
    """A deck of one instance per ((kind, point), value) in items; returns
    (deck, [(want, window start, window end)])."""
    d, ck, rb, q = pins
    v = c.vdd
    lines = [ng.header(c, f"APRON flip-flop constraints {cell}"), f".include {netlist}", f"Vdd vdd 0 DC {v:g}"]
    saves, judge = [], []
    tstop = 0.0
    for j, ((kind, pt), value) in enumerate(items):
        w, start, want, w0 = stimulus(kind, pt, value, v, L, p)
        w1 = w0 + p["capture_window_ns"]
        tstop = max(tstop, w1)
        judge.append((want, w0, w1))
        for key, pin, k in (("ck", ck, 0), ("d", d, 1), ("rb", rb, 2)):
            if abs(w[key][0][1] - start[k] * v) > 1e-9:
                raise GateError(f"{cell} {kind}: instance {j}: {pin} does not start at the state {start}")
        nodes = {"VSS": "0", "VDD": "vdd", ck: f"ck{j}", d: f"d{j}", rb: f"rb{j}", q: f"q{j}"}
        lines += [f"V{key}{j} {key}{j} 0 {latch.pwl(w[key]) if len(w[key]) > 1 else f'DC {w[key][0][1]:g}'}"
                  for key in ("ck", "d", "rb")]
        lines += [latch.instance(cell, ports, j, nodes), nodeset(j, nets, start, v, cell)]
        saves.append(f"v(q{j})")
    lines += [f".option reltol={RELTOL_CONSTRAINT:g} method=gear itl1={OP_ITL1}",
              f".tran {CONSTRAINT_TSTEP_PS:g}p {tstop + GAP_NS:.6g}n", ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines), judge


def run_constraint_step(cell, c, netlist, ports, pins, items, L, p, margin, nets, rdir):
    """[pass?] of each ((kind, point), value) in items: decks of at most
    CHUNK instances, one after the other."""
    out = []
    for k in range(0, len(items), CHUNK):
        deck, judge = constraint_deck(cell, c, netlist, ports, pins, items[k:k + CHUNK], L, p, nets)
        raw = simulate(deck, Path(rdir) / f"c{k // CHUNK:02d}", "step")
        t = ng.vec(raw, "time")
        out += [latch.captured(t, ng.vec(raw, f"v(q{j})"), want, w0, w1, c.vdd, margin)
                for j, (want, w0, w1) in enumerate(judge)]
    return out


def bracket_key(kind):
    """The spec [flop] key of a kind's bracket."""
    return BRACKETS[kind] if kind in BRACKETS else BRACKETS[kind.split("_")[0]]


def bisection_runs(p):
    """ngspice runs of one bisect_all(): the bracket step (two instances a
    point) and bisection_steps halvings (one a point), CHUNK instances a deck."""
    n = sum(len(constraint_points(k, p)) for k in KINDS)
    return -(-2 * n // CHUNK) + int(p["bisection_steps"]) * -(-n // CHUNK)


def bisect_all(job):
    """{kind: {point: value (ns)}} of one flip-flop at one corner: every
    point of every kind bisected at once, one deck per step (the bracket
    deck, then bisection_steps halvings)."""
    cell, c, netlist, ports, pins, L, p, margin, rdir = job
    nets = stage_nodes(cell, netlist)
    pts = [(k, pt) for k in KINDS for pt in constraint_points(k, p)]
    vals = latch.bisect_points(
        pts, lambda kp: bracket(kp[0], p), int(p["bisection_steps"]),
        lambda items, d: run_constraint_step(cell, c, netlist, ports, pins, items, L, p, margin, nets, d),
        Path(rdir), f"{cell} {c.name}", lambda kp: f"spec [flop] {bracket_key(kp[0])}")
    out = {k: {} for k in KINDS}
    for (k, pt), x in vals.items():
        out[k][pt] = x
    return (cell, c.name, "constraints"), out


# ---- jobs and data ----------------------------------------------------------------------

def jobs(cell, c, netlist, ports, L, margin, static_ns, floor_fn, rroot, s=None):
    """(long jobs, short jobs) of one flip-flop at one corner: the
    constraint bisections (long: bisection_steps + 1 decks each), then the
    CLK->Q and clear transients per input transition and the leakage
    bench. Each job is (function, argument)."""
    s = spec() if s is None else s
    p = params(s)
    pins = pins_of(cell, s)
    rd = Path(rroot) / c.name / cell
    long_jobs = [(bisect_all, (cell, c, netlist, ports, pins, L, p, margin, rd / "constraints"))]
    short = []
    for si, slew in enumerate(L["slew_index_ns"]):
        short.append((run_ckq, (cell, c, netlist, ports, pins, si, slew, L["load_index_pf"], L, margin, static_ns,
                                rd / f"ckq_s{si}")))
        short.append((run_clear, (cell, c, netlist, ports, pins, si, slew, L["load_index_pf"], L, margin, static_ns,
                                  rd / f"clear_s{si}")))
    short.append((run_leak, (cell, c, netlist, ports, pins, L, margin, static_ns, floor_fn, rd / "leak")))
    return long_jobs, short


def collect(cell, c, results, L, s=None):
    """The data of one flip-flop at one corner: {"kind": "flop", "pins"
    (CDL order), "flop_pins" (D, CLK, RESET_B, Q), "ckq" and "clear"
    (tables by entry, rows by index_1), "leakage" [(state, W)],
    "constraints" {kind: {point: ns}}}; the input capacitances come from
    flow/char/pincap.py."""
    import cellinfo
    s = spec() if s is None else s
    pins = pins_of(cell, s)
    d, ck, rb, q = pins
    out = {"kind": "flop", "pins": cellinfo.signal_ports(cell), "flop_pins": pins}
    leak = dict(results[(cell, c.name, "leak")])
    for key in ("ckq", "clear"):
        rows = {}
        for si in range(len(L["slew_index_ns"])):
            pts = [static_subtracted(key, pt, leak) for pt in results[(cell, c.name, key, si)]]
            for k in pts[0]:
                rows.setdefault(k, []).append([pt[k] for pt in pts])
        out[key] = rows
    out["leakage"] = results[(cell, c.name, "leak")]
    out["constraints"] = results[(cell, c.name, "constraints")]
    return out


# The steady state (CLK, D, RESET_B, Q) at the end of each energy window:
# the CLK->Q bench's Q-rising and Q-falling windows, and the clear bench's
# window at CLK = 0 and CLK = 1.
CKQ_END = {"rise_power": (1, 1, 1, 1), "fall_power": (1, 0, 1, 0)}
CLEAR_END = ((0, 1, 0, 0), (1, 1, 0, 0))


def static_subtracted(key, pt, leak):
    """A delay-bench point with the static power of each window's final
    state (leak {state: W}, the leakage bench) times the window taken off
    its energies; a clear point (its two clock phases) then made one by
    worst_phase()."""
    if key == "ckq":
        out = {k: x for k, x in pt.items() if k != "window_s"}
        for k, st in CKQ_END.items():
            out[k] = pt[k] - leak[st] * pt["window_s"]
        return out
    per = [dict(x, fall_power=x["fall_power"] - leak[st] * x["window_s"]) for x, st in zip(pt, CLEAR_END)]
    return worst_phase(per)


def mpw_values(cons, kind, n):
    """The pulse width of a kind per transition index: the greater over its
    two cases (the value written 1 and 0; for RESET_B, CLK = 1 and 0)
    (latch.pair_greatest)."""
    return latch.pair_greatest(cons[kind], n)


# ---- Liberty text ----------------------------------------------------------------------------

CONSTRAINT_TEMPLATE = "flop_constraint_{n}x{n}"
MPW_TEMPLATE = "flop_mpw_{n}"


def templates_text(p):
    """The library-level templates of the flip-flop constraint tables."""
    return latch.templates_text(p, CONSTRAINT_TEMPLATE, MPW_TEMPLATE)


def header_text(p, margin):
    """Lines of the Liberty header comment that state the flip-flop method
    and the constraint criterion (spec [flop])."""
    return [" * Flip-flop cells: an ff group (IQ, IQN; clocked_on, next_state and clear from the",
            " * specification's [library.flops]); Q = IQ. CLK rising to Q (rising_edge) and RESET_B",
            " * to Q (clear, positive_unate, Q falling: the greater of CLK = 0 and CLK = 1), each on",
            " * the slew x load grid; leakage_power per (CLK, D, RESET_B, Q) state; internal_power",
            " * of both arcs. Input capacitance: as below, from every (CLK, D, RESET_B, Q) state.",
            " * Constraint criterion (capture, spec [flop]): Q holds a value when it lies within",
            f" * {margin:g} V of it at every sample from {p['capture_settle_ns']:g} ns to "
            f"{p['capture_settle_ns'] + p['capture_window_ns']:g} ns after the judged",
            " * edge's 50 % crossing (CLK's rising edge, the later of CLK and RESET_B for recovery",
            " * and removal, the second crossing of a pulse). setup_rising: least time from D's",
            " * crossing to CLK's rising crossing that captures D's new value; hold_rising: least",
            " * time from CLK's crossing to D's that captures the old value; recovery_rising: least",
            " * time from RESET_B's rising crossing to CLK's that captures 1; removal_rising: least",
            " * time from CLK's crossing to RESET_B's that keeps Q at 0; min_pulse_width: least",
            " * 50 %-to-50 % width of a CLK-high (rise_constraint) or CLK-low (fall_constraint)",
            " * pulse that captures (the greater of writing 1 and 0), of a RESET_B-low pulse that",
            " * resets Q (the greater of CLK = 0 and 1). Bisection by "
            f"{p['bisection_steps']} halvings of the brackets setup",
            f" * {p['setup_bracket_ns']}, hold {p['hold_bracket_ns']}, recovery {p['recovery_bracket_ns']}, removal "
            f"{p['removal_bracket_ns']}, CLK pulse {p['clock_mpw_bracket_ns']},",
            f" * RESET_B pulse {p['reset_mpw_bracket_ns']} ns; the value written is the final bracket's passing end.",
            " * Constraint index: the specification's [flop] constraint_slew_index_ns (constrained x CLK)."]


def cell_text(cell, d, u, L, p, max_tran, max_cap):
    """The body of a flip-flop cell after its area (latch.py's writers)."""
    import characterise as ch
    dp, ckp, rbp, qp = d["flop_pins"]
    tscale, escale = u["time"], u["cap"]
    idx = p["constraint_slew_index_ns"]
    n = len(idx)
    ns = 1e-9 / tscale
    ct, mt = CONSTRAINT_TEMPLATE.format(n=n), MPW_TEMPLATE.format(n=n)
    o = latch.leakage_text(cell, d["leakage"], states(), lambda st: when_text(d["flop_pins"], st), u, "a flip-flop")
    o += ['    ff ("IQ","IQN") {', f'      clocked_on : "{ckp}";', f'      next_state : "{dp}";',
          f'      clear : "!{rbp}";', "    }"]
    if sorted(x for x, _ in d["pins"]) != sorted(d["flop_pins"]):
        raise GateError(f"{cell}: CDL pins {d['pins']}, the flip-flop pins {d['flop_pins']}")
    cons = d["constraints"]
    for pin, dirn in d["pins"]:
        o += latch.pin_head(pin, dirn)
        if pin == qp:
            o += ['      function : "IQ";', f"      max_capacitance : {ch.fmt(max_cap)};"]
            o += latch.arc_text(ckp, "non_unate", "rising_edge", d["ckq"],
                                ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), L, tscale)
            o += latch.arc_text(rbp, "positive_unate", "clear", d["clear"], ("cell_fall", "fall_transition"), L,
                                tscale)
            o += latch.power_text(ckp, d["ckq"], ("rise_power", "fall_power"), L, escale)
            o += latch.power_text(rbp, d["clear"], ("fall_power",), L, escale)
        else:
            o += latch.input_cap_text(pin, d["cap_states"][pin], u, max_tran)
            if pin == ckp:
                o.insert(len(o) - 4, "      clock : true;")
                o += latch.mpw_group(ckp, [("rise_constraint", mpw_values(cons, "mpw_high", n)),
                                           ("fall_constraint", mpw_values(cons, "mpw_low", n))], mt, idx, ns)
            elif pin == dp:
                for ttype, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
                    o += latch.constraint_group(ckp, ttype, [("rise_constraint", cons[f"{kind}_rise"]),
                                                             ("fall_constraint", cons[f"{kind}_fall"])], ct, idx, ns)
            elif pin == rbp:
                for ttype, kind in (("recovery_rising", "recovery"), ("removal_rising", "removal")):
                    o += latch.constraint_group(ckp, ttype, [("rise_constraint", cons[kind])], ct, idx, ns)
                o += latch.mpw_group(rbp, [("fall_constraint", mpw_values(cons, "mpw_reset", n))], mt, idx, ns)
            else:
                raise GateError(f"{cell}: pin {pin} is not a flip-flop pin {d['flop_pins']}")
        o.append("    }")
    return o
