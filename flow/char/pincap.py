"""Input capacitance of every input pin in every state the cell can hold:
the characteriser's pin-capacitance benches. Called by
flow/char/characterise.py for the logic cells, latches and flip-flops.

A Liberty pin capacitance is what a timing or clock-tree tool charges to the
net that drives the pin, on every edge of that net. The charge a pin's
source delivers over one edge depends on the state the cell is in: an edge
that switches the cell moves its internal nodes, which couple back to the
pin (a G edge that passes a new D into apron_latq_1 drew 14.9 fF at
typical, one that changes nothing 17.3 to 18.3 fF), and while a latch is
transparent its D source also charges the storage nodes through the pass
devices. So each input edge is measured from every state:

  * the states: every combination of the input pins, and for a latch or
    flip-flop also of the stored value Q, that the cell can hold (states());
    a latch with G = 1 holds Q = D, a flip-flop with RESET_B = 0 holds
    Q = 0 (the same states as the leakage_power groups);
  * the edges: in each state each input pin moves to its other level, so a
    pin rises from every state in which it is 0 and falls from every state
    in which it is 1 (edges());
  * the bench: one instance of the extracted tb_<cell> per edge, one deck
    per (cell, corner, pin). Each instance reaches its state from an
    operating point and written edges (setup()), every edge a linear ramp
    whose slew_lower_pct..slew_upper_pct part lasts the table's least
    input transition (index_1[0]); each output carries the table's least
    load (index_2[0]). The measured edge starts at the same time in every
    instance; Q must sit within output_level_margin_v of the state's value
    then, or the bench did not reach the state and cannot be judged.
  * the figure: the charge the pin's source delivers from the edge's start
    to one full ramp + SETTLE_NS later, divided by VDD (a rising edge: the
    charge drawn; a falling edge: the charge returned);
  * written: rise_capacitance is the greatest over the states in which the
    pin rises, fall_capacitance the greatest over those in which it falls
    (written(): common.greatest, whatever the order); capacitance their
    mean (the kit's convention). A lesser figure would be optimistic for
    the driver's delay and for a clock tree. Each pin group of the Liberty
    file lists every state with its figure in a comment (comment_lines()).
"""
import sys
from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import measure as ms  # noqa: E402
import ngspice as ng  # noqa: E402
from common import GateError, greatest  # noqa: E402

SETTLE_NS = 4.0        # window = full ramp + this: apron_dice_dfrq_1's RESET_B rising edge at slow (!CLK&D&!Q) writes the master until about 2.5 ns after its ramp; on 2026-12-18 3 ns and 6 ns moved no figure of the storage cells by more than 0.06 % at slow, 2 ns cut that edge short by 10 %
T0_NS = 1.0            # the first written edge of a setup
HOLD_NS = 2.0          # from a written edge's end to the next edge
TMAX_PS = 20.0         # largest transient step (2 ps moved no figure by more than 0.5 % on 2026-12-18)
RELTOL = 1e-4


def full_ramp(slew_ns, L):
    return slew_ns / ((L["slew_upper_pct"] - L["slew_lower_pct"]) / 100.0)


# ---- states and edges ------------------------------------------------------------

def states(kind, pins):
    """Every state the cell can hold, each {pin: 0/1}.
    kind "logic": pins {"inputs": [...]}: every combination of the inputs.
    kind "latch": pins {"d", "g", "q"}: (D, G, Q) but G = 1 with Q != D.
    kind "flop": pins {"d", "ck", "rb", "q"}: (CLK, D, RESET_B, Q) but
    RESET_B = 0 with Q = 1."""
    if kind == "logic":
        ins = list(pins["inputs"])
        return [dict(zip(ins, v)) for v in product((0, 1), repeat=len(ins))]
    if kind == "latch":
        d, g, q = pins["d"], pins["g"], pins["q"]
        return [{d: dv, g: gv, q: qv} for dv, gv, qv in product((0, 1), repeat=3) if not (gv == 1 and qv != dv)]
    if kind == "flop":
        d, ck, rb, q = pins["d"], pins["ck"], pins["rb"], pins["q"]
        return [{ck: cv, d: dv, rb: rv, q: qv} for cv, dv, rv, qv in product((0, 1), repeat=4)
                if not (rv == 0 and qv == 1)]
    raise GateError(f"no pin-capacitance states for a cell of kind {kind!r}")


def inputs_of(kind, pins):
    if kind == "logic":
        return list(pins["inputs"])
    if kind == "latch":
        return [pins["d"], pins["g"]]
    if kind == "flop":
        return [pins["d"], pins["ck"], pins["rb"]]
    raise GateError(f"no inputs for a cell of kind {kind!r}")


def edges(kind, pins, pin):
    """[(state, "rise" | "fall")] of one input pin: from every state the
    pin leaves once."""
    if pin not in inputs_of(kind, pins):
        raise GateError(f"{pin} is not an input of this {kind} cell ({inputs_of(kind, pins)})")
    return [(st, "fall" if st[pin] else "rise") for st in states(kind, pins)]


def state_text(st, pin):
    """The state without the moving pin, as a Liberty `when` text."""
    return "&".join(p if b else f"!{p}" for p, b in st.items() if p != pin) or "no other input"


# ---- setup of one state -----------------------------------------------------------

def setup(kind, pins, st, r):
    """(initial levels {pin: 0/1} at the operating point, [(time ns, pin,
    level)] written edges, time the setup ends) that bring one instance to
    state st with ramps of r ns. A latch starts transparent (G = 1, D = Q)
    and closes; a flip-flop starts in reset with CLK = 0 and D = Q, leaves
    reset, and clocks Q in."""
    t = T0_NS
    if kind == "logic":
        return dict(st), [], t
    if kind == "latch":
        d, g, q = pins["d"], pins["g"], pins["q"]
        init = {d: st[q], g: 1}
        ev = []
        if st[g] == 0:
            ev.append((t, g, 0))
            t += r + HOLD_NS
            if st[d] != st[q]:
                ev.append((t, d, st[d]))
                t += r + HOLD_NS
        return init, ev, t
    if kind == "flop":
        d, ck, rb, q = pins["d"], pins["ck"], pins["rb"], pins["q"]
        init = {d: st[q], ck: 0, rb: 0}
        ev = []
        if st[rb] == 1:
            ev.append((t, rb, 1))
            t += r + HOLD_NS
            ev.append((t, ck, 1))
            t += r + HOLD_NS
            if st[ck] == 0:
                ev.append((t, ck, 0))
                t += r + HOLD_NS
        elif st[ck] == 1:
            ev.append((t, ck, 1))
            t += r + HOLD_NS
        if st[d] != st[q]:
            ev.append((t, d, st[d]))
            t += r + HOLD_NS
        return init, ev, t
    raise GateError(f"no setup for a cell of kind {kind!r}")


def pwl(points, v, r):
    """PWL text of a source from its initial level and [(t ns, level)] ramps."""
    lvl0, evs = points
    xs = [(0.0, lvl0 * v)]
    lvl = lvl0
    for t, to in evs:
        xs += [(t, lvl * v), (t + r, to * v)]
        lvl = to
    return "PWL(" + " ".join(f"{t:.6g}n {x:g}" for t, x in xs) + ")"


def deck(cell, c, netlist, ports, kind, pins, outputs, pin, L):
    """(deck text, [(state, edge)], t_edge ns, window ns) of one input pin:
    one instance per edge."""
    slew, cl = L["slew_index_ns"][0], L["load_index_pf"][0]
    r = full_ramp(slew, L)
    es = edges(kind, pins, pin)
    plans = [setup(kind, pins, st, r) for st, _ in es]
    t_edge = max(p[2] for p in plans) + HOLD_NS
    w = r + SETTLE_NS
    tstop = t_edge + w + 0.5
    v = c.vdd
    ins = inputs_of(kind, pins)
    want = set(ins) | set(outputs) | {"VDD", "VSS"}
    if set(ports) != want:
        raise GateError(f"tb_{cell}: extracted ports {ports}, the pin-capacitance bench connects {sorted(want)}")
    lines = [ng.header(c, f"APRON pin capacitance {cell} {pin}, every state"), f".include {netlist}",
             f"Vdd vdd 0 DC {v:g}"]
    saves = ["time"]
    for k, ((st, edge), (init, ev, _)) in enumerate(zip(es, plans)):
        nodes = {"VDD": "vdd", "VSS": "0"}
        for p in ins:
            nodes[p] = f"i{k}_{p}"
            pev = [(t, lv) for t, pp, lv in ev if pp == p]
            if p == pin:
                pev.append((t_edge, 1 - st[p]))
            lines.append(f"V{k}_{p} i{k}_{p} 0 {pwl((init.get(p, st[p]), pev), v, r)}")
        for o in outputs:
            nodes[o] = f"o{k}_{o}"
            lines.append(f"Cl{k}_{o} o{k}_{o} 0 {cl:g}p")
            saves.append(f"v(o{k}_{o})")
        lines.append(f"X{k} " + " ".join(nodes[p] for p in ports) + f" tb_{cell}")
        saves.append(f"i(V{k}_{pin})")
    lines += [f".option reltol={RELTOL:g} method=gear", f".tran 10p {tstop:.6g}n 0 {TMAX_PS:g}p",
              ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines), es, t_edge, w


def run(job):
    """One pin's deck. job: (cell, corner, netlist, ports, kind, pins,
    outputs, pin, L, margin, run folder). Returns ((cell, corner, "pincap",
    pin), [(state, edge, C in F)])."""
    cell, c, netlist, ports, kind, pins, outputs, pin, L, margin, rdir = job
    text, es, t_edge, w = deck(cell, c, netlist, ports, kind, pins, outputs, pin, L)
    res = ng.simulate(text, rdir, name="pincap")
    raw = ng.read_raw(res.raw)
    t = ng.vec(raw, "time")
    v = c.vdd
    q = pins.get("q")
    out = []
    for k, (st, edge) in enumerate(es):
        if q is not None:
            vq = ms.value_at(t, ng.vec(raw, f"v(o{k}_{q})"), t_edge * 1e-9)
            if abs(vq - st[q] * v) > margin:
                raise GateError(f"{cell} {c.name} pin {pin}: the bench did not reach state {state_text(st, None)}: "
                                f"{q} is {vq:.3f} V when {pin} moves")
        i = -ng.vec(raw, f"i(v{k}_{pin})".lower())
        qin = ms.integral(t, i, t_edge * 1e-9, (t_edge + w) * 1e-9)
        out.append((st, edge, (qin if edge == "rise" else -qin) / v))
    return (cell, c.name, "pincap", pin), out


def jobs(cell, c, netlist, ports, kind, pins, outputs, L, margin, rdir):
    """One job per input pin (run())."""
    return [(cell, c, netlist, ports, kind, pins, list(outputs), p, L, margin, Path(rdir) / c.name / cell / p)
            for p in inputs_of(kind, pins)]


# ---- what is written --------------------------------------------------------------

def written(figures):
    """The written figure of one pin and edge from [(state text, C)]: the
    greatest (common.greatest, whatever the order), and the state it came
    from (the first of equal greatest ones)."""
    if not figures:
        raise GateError("no state measured")
    g = greatest(c for _, c in figures)
    return g, next(s for s, c in figures if c == g)


def collect(results, cell, cname, kind, pins):
    """{pin: {"rise": [(state text, C)], "fall": [...]}} of one cell at one
    corner from the runs' results {key: [(state, edge, C)]}; every pin must
    have both edges."""
    out = {}
    for p in inputs_of(kind, pins):
        key = (cell, cname, "pincap", p)
        if key not in results:
            raise GateError(f"{cell} {cname}: no pin-capacitance result for pin {p}")
        e = {"rise": [], "fall": []}
        for st, edge, cap in results[key]:
            e[edge].append((state_text(st, p), cap))
        if not e["rise"] or not e["fall"]:
            raise GateError(f"{cell} {cname} pin {p}: no {'rise' if not e['rise'] else 'fall'} edge measured")
        out[p] = e
    return out


def caps(per_pin):
    """{pin: (rise, fall)} written from collect()'s figures."""
    return {p: (written(e["rise"])[0], written(e["fall"])[0]) for p, e in per_pin.items()}


def comment_lines(pin, e, u, ind=6):
    """Comment lines of a pin group: every state's figure of each edge and
    the state of the one written."""
    import characterise as ch
    sp = " " * ind
    o = []
    for edge in ("rise", "fall"):
        val, st = written(e[edge])
        verb = "rises" if edge == "rise" else "falls"
        if len(e[edge]) == 1:
            o.append(f"{sp}/* {edge}_capacitance: {pin} {verb} from its one state ({st}): "
                     f"{ch.fmt(val / u['cap'])} */")
            continue
        lst = ", ".join(f"{s} {ch.fmt(c / u['cap'])}" for s, c in e[edge])
        o.append(f"{sp}/* {edge}_capacitance: the greatest ({st}) over the {len(e[edge])} states in which {pin} "
                 f"{verb}: {lst} */")
    return o


def header_lines(L):
    """Lines of the Liberty header comment stating the method."""
    return [" * Input capacitance (flow/char/pincap.py): each input pin's edge from every state the",
            " * cell can hold (inputs and, in a latch or flip-flop, the stored Q), one edge of the",
            f" * least input transition ({L['slew_index_ns'][0]:g} ns) with the least load on each output; the",
            " * charge its source delivers from the edge's start to one full ramp + "
            f"{SETTLE_NS:g} ns later / VDD.",
            " * rise_capacitance / fall_capacitance: the greatest over the states in which the pin",
            " * rises / falls; capacitance their mean. Each pin lists its states and figures."]


# ---- the input-transition study (reports/pincap.md) ------------------------------------

STUDY_CORNER = "typical"
STUDY_REPORT = "reports/pincap.md"
STUDY_COMMAND = "$PYTHON_EXE flow/char/pincap.py --study --pex run/pex"


def study(pex_dir, jobs_n, rdir):
    """The greatest rise and fall figure of every input pin of every latch
    and flip-flop at every input transition of spec [liberty]
    slew_index_ns (the Liberty file holds the first), typical corner, and
    the state each came from: {(cell, pin): {slew: {"rise": (F, state),
    "fall": (F, state)}}}."""
    from concurrent.futures import ThreadPoolExecutor
    import characterise as ch
    import latch
    import flop
    import pex
    from common import spec
    s = spec()
    c = ng.corner(STUDY_CORNER)
    margin = s["tolerance"]["output_level_margin_v"]
    jobs_, meta = [], []
    for mod, cells in ((latch, s["library"].get("latch_cells", [])), (flop, s["library"].get("flop_cells", []))):
        for cell in cells:
            net = (Path(pex_dir) / f"tb_{cell}" / f"tb_{cell}_pex.spice").resolve()
            if not net.is_file():
                raise GateError(f"extracted netlist missing: {net}")
            ports = pex.subckt_ports(net, f"tb_{cell}")
            kind, pp = ch.pin_roles(mod, cell, s)
            for k, slew in enumerate(s["liberty"]["slew_index_ns"]):
                L = dict(s["liberty"], slew_index_ns=[slew])
                for j in jobs(cell, c, net, ports, kind, pp, [pp["q"]], L, margin, Path(rdir) / f"s{k}"):
                    jobs_.append(j)
                    meta.append((cell, j[7], slew))
    with ThreadPoolExecutor(max_workers=max(1, jobs_n)) as ex:
        res = list(ex.map(run, jobs_))
    out = {}
    for (cell, pin, slew), (_, figs) in zip(meta, res):
        e = {"rise": [], "fall": []}
        for st, edge, cap in figs:
            e[edge].append((state_text(st, pin), cap))
        out.setdefault((cell, pin), {})[slew] = {k: written(v) for k, v in e.items()}
    return out


def study_text(res, s):
    slews = s["liberty"]["slew_index_ns"]
    o = ["# Input capacitance against the input transition",
         "",
         f"Made by `{STUDY_COMMAND}` on {__import__('datetime').date.today().isoformat()}",
         f"(flow/char/pincap.py, `study()`), corner {STUDY_CORNER}. The characteriser's bench (every",
         "state the cell can hold, the least load on Q) at every input transition of the",
         "specification's [liberty] slew_index_ns; each entry is the greatest figure over the",
         "states and, in brackets, its state. The Liberty files hold the first column",
         f"({slews[0]:g} ns). fF.",
         "",
         "| cell | pin | edge | " + " | ".join(f"{x:g} ns" for x in slews) + " |",
         "|---|---|---|" + "---|" * len(slews)]
    for (cell, pin), per in res.items():
        for edge in ("rise", "fall"):
            o.append(f"| {cell} | {pin} | {edge} | " +
                     " | ".join(f"{per[x][edge][0] * 1e15:.2f} ({per[x][edge][1]})" for x in slews) + " |")
    return "\n".join(o) + "\n"


def main():
    import argparse
    import common
    from common import ROOT, spec
    ap = argparse.ArgumentParser()
    ap.add_argument("--study", action="store_true", help="write reports/pincap.md")
    ap.add_argument("--pex", default=str(ROOT / "run" / "pex"))
    a = ap.parse_args()
    if not a.study:
        raise GateError("nothing asked: pincap.py runs only --study (the characteriser calls the rest)")
    res = study(a.pex, common.jobs(), common.run_dir("pincap_study"))
    (ROOT / STUDY_REPORT).write_text(study_text(res, spec()))
    return True, f"wrote {STUDY_REPORT}: {len(res)} pins x {len(spec()['liberty']['slew_index_ns'])} input transitions"


if __name__ == "__main__":
    from common import main_wrapper
    main_wrapper("pincap", main)
