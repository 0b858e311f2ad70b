"""Gate "sensitive": the sensitive junction pairs of the storage cells, by
strike simulation of their schematics (flow/harden/strike.py).

usage: pairs.py [--write] [--cell CELL ...]
  (default cells: every cell of spec [storage.*])

For each storage cell (spec [storage.<cell>]), at each corner with
`characterised = true` (typical and slow) and each stored value (0 and 1),
and for a flip-flop in each of its hold states (spec [storage.<cell>]
master, held with CLK = 1, and slave, held with CLK = 0; strike.py), with
the nodes of that phase:
  1. held levels: a transient with no strike writes the value and reads
     every storage node in the hold (never assumed);
  2. the relevant junctions: each storage node's N drain ("X0:N") if it
     holds 1, its P drain ("X0:P") if it holds 0;
  3. singles: each relevant junction struck alone at spec [strike] cap_fc;
  4. pairs: if no single junction upsets the cell at any corner (a hardened
     cell), every pair of relevant junctions struck at once with cap_fc on
     each; a pair that upsets is sensitive, and its two-junction critical
     charge (equal on both) is bisected by spec [strike] bisection_steps.
     A flip-flop's pairs: every pair of relevant junctions of the latch
     that holds in the phase, and every relevant junction of it with every
     relevant junction of the other latch (whose nodes are driven through
     its open pass devices in that phase; their levels read in the same
     run, spec [storage.apron_dice_dfrq_1] says why such pairs hold). The
     flip-flops' two-junction critical charges are not bisected
     (bisects()).
     A cell that a single junction upsets (the unhardened latch) has no
     pair to separate: each junction is sensitive alone, and its spec
     `sensitive` list must be empty.
The sensitive set of a corner is the set of sensitive pairs over both
values, each pair sorted. The spec's list [storage.<cell>] sensitive must
equal the set at every characterised corner (judged FAIL naming the cell,
corner and pair otherwise).

--write writes reports/sensitive.md; without it, the report is remade and
must equal the committed one (a stale report is a judged FAIL).
Deterministic text: no wall times; charges are bisection grid points.

Two kinds of failure (flow/common.py): a judged FAIL (the spec's list or
the report differs, naming the pair or the file), or "cannot run"
(GateError: any strike run that could not run or ended undecided, a
missing spec entry, nothing simulated).
"""
import argparse
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import ngspice as ng  # noqa: E402
import strike as S  # noqa: E402
from common import ROOT, GateError, main_wrapper, run_dir, spec  # noqa: E402

REPORT = ROOT / "reports" / "sensitive.md"
NOT_BISECTED = ("The two-junction critical charges of this cell's pairs are not bisected here (CI time): "
                "the set of pairs needs only the runs at the cap.")


def bisects(cell, s=None):
    """Whether the schematic study bisects the two-junction critical
    charges of `cell`: the latches yes; the flip-flops no (their DICE loops
    are the DICE latch's, whose pairs' charges are bisected; the set of pairs
    needs only the runs at the cap, and CI time is short)."""
    return not S.is_flop(cell, s)
COMMAND = "$PYTHON_EXE flow/harden/pairs.py --write"


def relevant(held, nodes):
    """[(node, kind)]: each node's N drain if it holds 1, P drain if 0."""
    out = []
    for n in nodes:
        if n not in held:
            raise GateError(f"no held level read for node {n}")
        out.append((n, "N" if held[n] == 1 else "P"))
    return out


def pair_key(junctions):
    """A pair of junction names, sorted: ("X0:N", "X2:N")."""
    return tuple(sorted(S.junction_name(n, k) for n, k in junctions))


@dataclass
class CornerStudy:
    cell: str
    corner: str
    held: dict = field(default_factory=dict)       # value -> {node: 0|1}
    singles: dict = field(default_factory=dict)    # value -> [Outcome]
    pairs: dict = field(default_factory=dict)      # value -> [Outcome]
    critical: dict = field(default_factory=dict)   # (value, pair) -> Critical
    driven: dict = field(default_factory=dict)     # (value, phase) -> {node: 0|1} of a flip-flop's
    #                                                driven latch in that phase (not its storage)

    def sensitive(self):
        """The set of sensitive pairs (sorted tuples) over both values."""
        return {o.junctions for v in sorted(self.pairs) for o in self.pairs[v] if o.upset}


@dataclass
class Study:
    cell: str
    nodes: list
    corners: dict          # corner name -> CornerStudy
    hardened: bool         # no single junction upsets at the cap, at any corner
    phases: dict = field(default_factory=dict)   # phase (None: a latch) -> its nodes
    bisected: bool = True  # the two-junction critical charges were bisected

    def sensitive(self):
        return {c: self.corners[c].sensitive() for c in self.corners}


def study(cell, corners=None, rundir=None, netlist=None, aliases=None, bisect=True, singles=None):
    """Simulate `cell` (its schematic unless `netlist`) as the module text
    says; returns a Study. aliases: {storage node: its name in the netlist}
    (strike.target), for an extracted netlist. A flip-flop is studied in
    each phase (strike.flop_phases): the held levels, singles and pairs of
    a phase are those of its own nodes in its own hold state; no pair joins
    a master node with a slave node (module text). bisect: False leaves the
    two-junction critical charges out (the set of pairs needs only the runs
    at the cap). singles: {(corner, value, node): Outcome} of single
    junctions at the cap already run on the same netlist and bench (the
    first run of qcrit's node study), reused instead of running them again;
    each must be a run at the cap on the node's relevant junction."""
    s = spec()
    sp = S.strike_spec(s)
    nodes = S.storage_nodes(cell, s)
    phases = S.phases_of(cell, s)
    cs = ng.corners(characterised=True) if corners is None else [
        c if isinstance(c, ng.Corner) else ng.corner(c) for c in corners]
    if not cs:
        raise GateError(f"{cell}: nothing simulated: no corner")
    rundir = Path(rundir) if rundir else run_dir("strike", cell)
    net = Path(netlist) if netlist else S.schematic(cell, rundir / "netlist")
    ts = {ph: S.target(cell, net, aliases=aliases, phase=ph) for ph, _ in phases}
    cap = float(sp["cap_fc"])
    values = (0, 1)
    out = {c.name: CornerStudy(cell, c.name) for c in cs}

    def where(c, v, ph, *parts):
        base = rundir / c.name / f"value{v}"
        return (base / ph if ph else base) / "_".join(parts)

    # 1. held levels, per phase (a flip-flop's other latch is read too: its
    # driven levels in that phase, for the pairs across the two latches)
    cvp = [(c, v, ph, pn) for c in cs for v in values for ph, pn in phases]
    helds = S.run_all([lambda c=c, v=v, ph=ph: S.hold_levels(ts[ph], c, v, nodes, where(c, v, ph, "hold"), sp)
                       for c, v, ph, pn in cvp])
    for (c, v, ph, pn), h in zip(cvp, helds):
        out[c.name].held.setdefault(v, {}).update({n: h[n] for n in pn})
        if ph is not None:
            out[c.name].driven[(v, ph)] = {n: h[n] for n in nodes if n not in pn}
    # 2./3. singles
    jobs, res = [], []
    for c, v, ph, pn in cvp:
        for n, k in relevant(out[c.name].held[v], pn):
            jobs.append((c, v, ph, ((n, k),)))
    given = singles or {}
    todo = [j for j in jobs if (j[0].name, j[1], j[3][0][0]) not in given]
    ran = dict(zip([id(j) for j in todo], S.run_all([
        lambda c=c, v=v, ph=ph, j=j: S.strike(ts[ph], c, v, [S.Strike(n, k, cap) for n, k in j],
                                              where(c, v, ph, "single", *(f"{n}{k}" for n, k in j)), sp)
        for c, v, ph, j in todo])))
    for job in jobs:
        c, v, ph, j = job
        if id(job) in ran:
            o = ran[id(job)]
        else:
            o = given[(c.name, v, j[0][0])]
            if (o.strikes != (S.Strike(j[0][0], j[0][1], cap),) or o.corner != c.name or o.value != v
                    or o.cell != cell or o.phase != ph):
                raise GateError(f"{cell}: the single-junction run given for corner {c.name} value {v} node "
                                f"{j[0][0]} is not a strike of {S.junction_name(*j[0])} at the cap: {o.text()}")
        out[c.name].singles.setdefault(v, []).append(o)
        res.append(o)
    hardened = not any(o.upset for o in res)
    if hardened:
        # 4. pairs at the cap (within a phase; for a flip-flop also each junction
        # of the holding latch with each of the driven one), then the critical
        # charge of each that upsets
        jobs = []
        for c, v, ph, pn in cvp:
            own = relevant(out[c.name].held[v], pn)
            for p in itertools.combinations(own, 2):
                jobs.append((c, v, ph, p))
            if ph is not None:
                dr = out[c.name].driven[(v, ph)]
                for p in itertools.product(own, relevant(dr, [n for n in nodes if n in dr])):
                    jobs.append((c, v, ph, p))
        res = S.run_all([lambda c=c, v=v, ph=ph, p=p: S.strike(ts[ph], c, v, [S.Strike(n, k, cap) for n, k in p],
                                                               where(c, v, ph, "pair", *(f"{n}{k}" for n, k in p)), sp)
                         for c, v, ph, p in jobs])
        for (c, v, ph, p), o in zip(jobs, res):
            out[c.name].pairs.setdefault(v, []).append(o)
        if bisect:
            up = [(c, v, ph, p) for (c, v, ph, p), o in zip(jobs, res) if o.upset]
            crit = S.run_all([lambda c=c, v=v, ph=ph, p=p: S.critical_charge(
                ts[ph], c, v, list(p), where(c, v, ph, "qcrit", *(f"{n}{k}" for n, k in p)), sp, cap_upsets=True)
                for c, v, ph, p in up])
            for (c, v, ph, p), q in zip(up, crit):
                out[c.name].critical[(v, pair_key(p))] = q
    return Study(cell, nodes, out, hardened, dict(phases), bisect)


# ---- the spec's list --------------------------------------------------------------------

def spec_pairs(cell, s=None):
    """The spec's sensitive list of cell as a set of sorted tuples; GateError
    if it is missing or not a list of two junction names."""
    s = s if s is not None else spec()
    st = s.get("storage", {}).get(cell)
    if not isinstance(st, dict) or "sensitive" not in st:
        raise GateError(f"{cell}: spec [storage.{cell}] has no sensitive list")
    out = set()
    for p in st["sensitive"]:
        if (not isinstance(p, list) or len(p) != 2 or not all(isinstance(j, str) for j in p)
                or not all(len(j.split(":")) == 2 and j.split(":")[1] in S.KINDS for j in p)):
            raise GateError(f"{cell}: spec sensitive entry {p!r} is not two junction names node:N|P")
        key = tuple(sorted(p))
        if key in out:
            raise GateError(f"{cell}: spec sensitive lists {list(key)} twice")
        out.add(key)
    return out


def pair_str(p):
    return f"{p[0]} + {p[1]}"


def check_spec(st, s=None):
    """(ok, detail): the spec's sensitive list of st.cell against the
    simulated set at each corner of the Study st. A cell that a single
    junction upsets must have an empty list."""
    want = spec_pairs(st.cell, s)
    if not st.corners:
        raise GateError(f"{st.cell}: nothing judged: no corner simulated")
    faults, parts = [], []
    for cname, cs in st.corners.items():
        found = cs.sensitive() if st.hardened else set()
        value_of = {o.junctions: v for v in cs.pairs for o in cs.pairs[v]}
        for p in sorted(found - want):
            faults.append(f"{st.cell} corner {cname}: the spec lacks the sensitive pair {pair_str(p)} "
                          f"(it upsets value {value_of[p]} at the cap)")
        for p in sorted(want - found):
            why = (f"it does not upset at the cap (value {value_of[p]})" if p in value_of
                   else "it is not a pair of relevant junctions of one stored value"
                   if st.hardened else "a single junction upsets this cell; no pair is listed")
            faults.append(f"{st.cell} corner {cname}: the spec lists {pair_str(p)}, which is not sensitive: {why}")
        parts.append(f"{cname}: {len(found)} pairs")
    if faults:
        return False, "; ".join(faults)
    return True, f"{st.cell}: spec sensitive list equals the simulated set ({', '.join(parts)})"


# ---- the report -----------------------------------------------------------------------

def least_critical(cs):
    """(value, pair, Critical) of the least two-junction critical charge of
    a CornerStudy (a charge above the cap ranks above every number)."""
    items = [(v, p, q) for (v, p), q in sorted(cs.critical.items())]
    if not items:
        return None
    return S.least(items, key=lambda it: it[2].hi_fc)


def _crit_text(q):
    if q.hi_fc is None:
        return f"> {q.cap_fc:g} (cap)"
    return f"{q.hi_fc:.2f} (holds at {q.lo_fc:.2f})"


def render(studies, s=None):
    """reports/sensitive.md from a list of Study."""
    s = s if s is not None else spec()
    sp = S.strike_spec(s)
    res = sp["cap_fc"] / 2 ** sp["bisection_steps"]
    L = ["# Sensitive junction pairs of the storage cells", "",
         f"Made by `{COMMAND}` (flow/harden/pairs.py, on the strike bench of",
         "flow/harden/strike.py); tests/test_52_strike.py remakes it on every CI",
         "run and requires it to equal this file.", "",
         "Netlists: the schematics of cdl/apron.cdl (written as source from each",
         "cell's intended circuit, never derived from the layout), devices as the",
         "kit's sg13_hv_nmos / sg13_hv_pmos models, no wiring capacitance.",
         "Bench: write the value (G = 1, D = value), G falls, D goes to the other",
         f"value 1 ns later; {sp['strike_ns']:g} ns after G is at 0 each junction gets a double-exponential",
         f"current pulse (tau_rise {sp['tau_rise_ps']:g} ps, tau_fall {sp['tau_fall_ps']:g} ps; an N drain draws",
         "current out of its node, a P drain drives it in), and Q is read",
         f"{sp['settle_ns']:g} ns later. Upset: Q at the rail opposite to the stored value",
         "(within spec [tolerance] output_level_margin_v). The held level of every",
         "storage node is read from a run with no strike; the relevant junctions",
         "of a stored value are each node's N drain if it holds 1, its P drain if 0.",
         f"Charges per junction: {sp['cap_fc']:g} fC (the cap); critical charges by bisection",
         f"over {sp['bisection_steps']} steps between 0 and the cap (resolution {res:.2f} fC): the",
         "least charge on each junction seen to upset, and the greatest seen to hold.", ""]
    for st in studies:
        cn = list(st.corners)
        L += [f"## {st.cell}", "",
              f"Storage nodes: {', '.join(st.nodes)}. Corners: {', '.join(cn)}.", ""]
        if any(ph is not None for ph in st.phases):
            L += ["A flip-flop: each latch is struck in its own hold state, written with CLK and D",
                  "(RESET_B = 1), D flipped 1 ns after the hold begins: "
                  + "; ".join(f"{ph} {', '.join(pn)} held with CLK = {1 if ph == 'master' else 0}"
                              for ph, pn in st.phases.items()) + ".",
                  "Pairs are struck in the hold state of a latch: two junctions of that latch, or one of it and",
                  "one of the other latch, whose nodes are then driven through its open pass devices (their",
                  "levels read in the same run, below).", ""]
        L += [

              "Held levels (read in the hold, before any strike):", "",
              "| corner | value | " + " | ".join(st.nodes) + " |",
              "|---|---|" + "---|" * len(st.nodes)]
        for c in cn:
            for v in sorted(st.corners[c].held):
                h = st.corners[c].held[v]
                L.append(f"| {c} | {v} | " + " | ".join(str(h[n]) for n in st.nodes) + " |")
        if any(cs.driven for cs in st.corners.values()):
            L += ["", "Levels of the driven latch's nodes in each hold state (read with the held levels):", "",
                  "| corner | value | hold state | levels |", "|---|---|---|---|"]
            for c in cn:
                for (v, ph), d in sorted(st.corners[c].driven.items()):
                    L.append(f"| {c} | {v} | {ph} | " + " ".join(f"{n}={d[n]}" for n in st.nodes if n in d) + " |")
        L += ["", f"Single junctions at {sp['cap_fc']:g} fC:", "",
              "| corner | value | junction | result |", "|---|---|---|---|"]
        for c in cn:
            for v in sorted(st.corners[c].singles):
                for o in st.corners[c].singles[v]:
                    L.append(f"| {c} | {v} | {o.junctions[0]} | {'upset' if o.upset else 'holds'} |")
        L.append("")
        if not st.hardened:
            L += [f"A single junction upsets {st.cell}: it is not hardened, each junction is",
                  "sensitive alone, and no pair is analysed (its spec `sensitive` list is empty).", ""]
            continue
        L += [f"No single junction upsets {st.cell} at the cap, at any corner.", "",
              f"Junction pairs, {sp['cap_fc']:g} fC on each:", "",
              "| corner | value | junction 1 | junction 2 | result | two-junction critical charge (fC) |",
              "|---|---|---|---|---|---|"]
        for c in cn:
            cs = st.corners[c]
            for v in sorted(cs.pairs):
                for o in sorted(cs.pairs[v], key=lambda o: o.junctions):
                    p = o.junctions
                    q = (_crit_text(cs.critical[(v, p)]) if (v, p) in cs.critical
                         else "not bisected" if o.upset else "-")
                    L.append(f"| {c} | {v} | {p[0]} | {p[1]} | {'upset' if o.upset else 'holds'} | {q} |")
        L += ["", "Sensitive pairs (the pairs that upset, over both values):", ""]
        sets = st.sensitive()
        for c in cn:
            L.append(f"- {c}: {len(sets[c])} pairs: " + ", ".join(pair_str(p) for p in sorted(sets[c])))
        same = all(sets[c] == sets[cn[0]] for c in cn)
        L += ["", ("The set is the same at every corner: spec [storage." + st.cell + "] sensitive must list"
                   " exactly this set (the gate checks it at each corner)."
                   if same else "The sets differ between corners (each corner's set is listed above): spec"
                   " [storage." + st.cell + "] sensitive must be their union, and the gate fails at each"
                   " corner whose set differs from it."), ""]
        if not st.bisected:
            L += [NOT_BISECTED, ""]
            continue
        L += ["Least two-junction critical charge:", ""]
        for c in cn:
            lc = least_critical(st.corners[c])
            if lc is None:
                L.append(f"- {c}: no pair upsets")
            else:
                v, p, q = lc
                L.append(f"- {c}: {q.text()} on each of {pair_str(p)} (value {v})")
        L.append("")
    return "\n".join(L)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--cell", nargs="*")
    a = ap.parse_args()
    s = spec()
    cells = a.cell or list(s.get("storage", {}))
    if not cells:
        raise GateError("nothing judged: no storage cell in spec [storage.*]")
    studies = [study(c, bisect=bisects(c, s)) for c in cells]
    text = render(studies, s)
    faults, parts = [], []
    for st in studies:
        ok, d = check_spec(st, s)
        parts.append(d)
        if not ok:
            faults.append(d)
    if a.write:
        if a.cell:
            raise GateError("--write needs every storage cell (no --cell)")
        REPORT.write_text(text)
        parts.append(f"wrote {REPORT.relative_to(ROOT)}")
    elif not a.cell:
        if not REPORT.is_file():
            raise GateError(f"{REPORT} missing")
        if REPORT.read_text() != text:
            faults.append(f"{REPORT.relative_to(ROOT)} is stale: run {COMMAND}")
    if faults:
        return False, "; ".join(faults)
    return True, "; ".join(parts)


if __name__ == "__main__":
    main_wrapper("sensitive", main)
