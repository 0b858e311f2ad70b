"""Gate "qcrit": the critical charge of every storage node on the
Magic-extracted netlists of the storage cells (latches and flip-flops), the
sensitive junction pairs of the DICE latch and the DICE flip-flop on their
extracted netlists, and the link-cut copy.

usage: qcrit.py [--write] [--pex-dir DIR]
  DIR holds tb_<cell>/tb_<cell>_pex.spice of each storage cell (default
  run/pex, written by `make pex`, flow/pex.py).

The simulation (on the strike bench of flow/harden/strike.py, one thread per
ngspice run, one run folder per run under run/qcrit/, common.jobs() workers):
  1. nodes: for each cell of spec [strike] baseline, hardened,
     flop_baseline and flop_hardened, at each corner with `characterised =
     true` (typical and slow) and each stored value (0 and 1), and for a
     flip-flop in each hold state (strike.py: the master's nodes with
     CLK = 1, the slave's with CLK = 0, spec [storage.<cell>] master and
     slave), the held level of every storage node is read from a run with
     no strike; then each node is struck alone (its N drain, current drawn
     out, if it holds 1; its P drain, current driven in, if it holds 0),
     first at the cap (a node that holds there costs one run), and where
     the cap upsets its critical charge is bisected
     (strike.critical_charge: spec [strike] bisection_steps runs between 0
     and cap_fc; "> cap" when the cap does not upset). Upset: Q, sampled
     spec [strike] settle_ns after the strike, at the rail opposite to the
     stored value (for a flip-flop, every node of the holding loop read at
     the same time must agree with Q).
  2. pairs: flow/harden/pairs.py's study on the extracted netlist of each
     hardened cell (its singles are the runs at the cap of 1, reused):
     every pair of relevant junctions at the cap (for the DICE flip-flop,
     within each hold state, and each junction of the holding latch with
     each of the other latch), and for the latch the two-junction critical
     charge of each pair that upsets (pairs.bisects: the flip-flop's pairs
     are not bisected, UNMET.md).
  3. link cut: a copy of the crate with tests/damage/dice_link_cut.patch
     (one DICE feedback link cut) is built (its own CARGO_TARGET_DIR under
     run/qcrit/), its tb_<cell> extracted by Magic as flow/pex.py does, and
     struck as in 1.
The storage nodes keep their names in the extracted netlists as
<cell>_<n>.<node> (flow/pex.py); aliases() maps each node of the
specification to that name and fails if it is missing or found twice.

The judgement (judge(), pure functions over the result records NodeQ, so
that tests can plant results):
  * every node of every cell of spec [strike] hardened and flop_hardened,
    at every corner and for both stored values, is "> cap";
  * the least critical charge over the nodes and values of spec [strike]
    baseline (the unhardened latch) and of flop_baseline (the unhardened
    flip-flop, over both hold states) at each corner are the baselines:
    reported, not judged; each hardened cell's least is set beside the
    baseline of its kind (the DICE/unhardened ratio of the report);
  * the link-cut copy: at each corner, its least critical charge over nodes
    and values (the least charge seen to upset) divided by the baseline's
    must lie in spec [strike] link_cut_band; "> cap" fails;
  * the spec's sensitive list of each hardened cell equals the pairs found
    on its extracted netlist at every corner (pairs.check_spec).
--write writes reports/qcrit.md and reports/qcrit.png; without it, the
report is remade and must equal the committed one (a stale report is a
judged FAIL), and the chart is written to run/qcrit/qcrit.png. The chart is
drawn by flow/harden/qcrit_chart.py under run/venv/bin/python (matplotlib,
flow/requirements.txt; `make venv`).

Two kinds of failure (flow/common.py): a judged FAIL naming the cell,
corner, node and value (or the pair, or the stale file), or "cannot run"
(GateError): a missing netlist or storage node name, an ngspice run that
fails or does not converge, a level that is undecided (never read as held
or as "> cap"), a patch that does not apply, a copy that does not build or
extract, no matplotlib, nothing simulated.
"""
import argparse
import json
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import ngspice as ng  # noqa: E402
import pairs as P  # noqa: E402
import pex  # noqa: E402
import strike as S  # noqa: E402
from common import (ROOT, GateError, jobs, main_wrapper, require_file, require_tool, run,  # noqa: E402
                    run_dir, spec)

REPORT = ROOT / "reports" / "qcrit.md"
CHART = ROOT / "reports" / "qcrit.png"
CHECK_CHART = ROOT / "run" / "qcrit" / "qcrit.png"
PEX_DIR = ROOT / "run" / "pex"
PATCH = ROOT / "tests" / "damage" / "dice_link_cut.patch"
CHART_SCRIPT = HERE / "qcrit_chart.py"
VENV_PYTHON = ROOT / "run" / "venv" / "bin" / "python"
COMMAND = "make qcrit QCRIT_ARGS=--write"
PRODUCT = "product"
LINK_CUT = "link_cut"


# ---- specification ----------------------------------------------------------------------

def qcrit_spec(s=None):
    """{baseline, hardened, band, link_cut_cell, baselines, base_of} from
    spec [strike]: baseline and hardened (latches), flop_baseline and
    flop_hardened (flip-flops of spec flop_cells). hardened: the hardened
    latches then the hardened flip-flops; baselines: the two baselines;
    base_of: {hardened cell: the baseline of its kind}. GateError if
    missing or malformed."""
    s = s if s is not None else spec()
    st = s.get("strike", {})
    keys = ("baseline", "hardened", "flop_baseline", "flop_hardened", "link_cut_band", "link_cut_cell")
    miss = [k for k in keys if k not in st]
    if miss:
        raise GateError(f"spec [strike] lacks {', '.join(miss)}")
    storage = s.get("storage", {})
    flop_cells = s.get("library", {}).get("flop_cells", [])
    band, lcc = st["link_cut_band"], st["link_cut_cell"]
    base_of, baselines = {}, []
    for bk, hk, flop in (("baseline", "hardened", False), ("flop_baseline", "flop_hardened", True)):
        base, hard = st[bk], st[hk]
        kind = "flip-flop (spec flop_cells)" if flop else "latch (not in spec flop_cells)"
        if not isinstance(base, str) or base not in storage or (base in flop_cells) != flop:
            raise GateError(f"spec [strike] {bk} {base!r} is not a storage cell of spec [storage.*] that is a {kind}")
        if (not isinstance(hard, list) or not hard
                or not all(isinstance(c, str) and c in storage and (c in flop_cells) == flop for c in hard)
                or base in hard):
            raise GateError(f"spec [strike] {hk} {hard!r} is not a list of storage cells, each a {kind}, other "
                            f"than the baseline")
        baselines.append(base)
        for c in hard:
            base_of[c] = base
    if lcc not in st["hardened"]:
        raise GateError(f"spec [strike] link_cut_cell {lcc!r} is not a hardened latch")
    if (not isinstance(band, list) or len(band) != 2
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in band)
            or not 0 < band[0] < 1 < band[1]):
        raise GateError(f"spec [strike] link_cut_band {band!r} is not [lo, hi] with 0 < lo < 1 < hi")
    return {"baseline": st["baseline"], "hardened": list(st["hardened"]) + list(st["flop_hardened"]),
            "band": (float(band[0]), float(band[1])), "link_cut_cell": lcc, "baselines": baselines,
            "base_of": base_of}


# ---- netlists -----------------------------------------------------------------------------

def netlist(cell, pex_dir=None):
    """The extracted tb_<cell> netlist (flow/pex.py's output); GateError if
    missing or empty."""
    d = Path(pex_dir) if pex_dir else PEX_DIR
    return require_file(d / f"tb_{cell}" / f"tb_{cell}_pex.spice", f"extracted netlist of {cell} (make pex)")


def aliases(cell, path, nodes):
    """{node: its name in the extracted netlist} for each storage node; a
    node not named in the netlist, or named by more than one net, cannot
    run."""
    out = {}
    for n, found in pex.storage_node_names(path, cell, nodes).items():
        if not found:
            raise GateError(f"{cell}: storage node {n} is not named in the extracted netlist {path} "
                            f"(no net {n} or {cell}_<k>.{n})")
        if len(found) > 1:
            raise GateError(f"{cell}: storage node {n} is named by {len(found)} nets in {path}: {' '.join(found)}")
        out[n] = found[0]
    return out


# ---- results --------------------------------------------------------------------------------

@dataclass(frozen=True)
class NodeQ:
    """The critical charge of one storage node struck alone: copy ("product"
    or "link_cut"), cell, corner, node, the stored value (Q), the node's held
    level, and the bisection result."""
    copy: str
    cell: str
    corner: str
    node: str
    value: int
    level: int
    crit: S.Critical
    phase: str | None = None    # a flip-flop's hold state (master, slave); None for a latch

    @property
    def junction(self):
        return S.junction_name(self.node, "N" if self.level == 1 else "P")

    @property
    def hi_fc(self):
        """The least charge seen to upset; None above the cap."""
        return self.crit.hi_fc

    def where(self):
        who = self.cell if self.copy == PRODUCT else f"{self.cell} (link-cut copy)"
        if self.phase:
            who += f" {self.phase} phase"
        return f"{who} corner {self.corner} node {self.node} value {self.value} ({self.junction})"


def node_study(cell, path, corners, rundir, copy=PRODUCT, s=None, singles=None):
    """[NodeQ] of every storage node of `cell` in the extracted netlist
    `path`, at each corner and stored value, and for a flip-flop in the
    phase whose latch holds the node (module text, 1). singles: a dict that
    receives {(corner, value, node): Outcome} of each node's run at the cap
    (for the pair study, pairs.study)."""
    s = s if s is not None else spec()
    sp = S.strike_spec(s)
    cap = float(sp["cap_fc"])
    nodes = S.storage_nodes(cell, s)
    phases = S.phases_of(cell, s)
    if not corners:
        raise GateError(f"{cell}: nothing simulated: no corner")
    al = aliases(cell, path, nodes)
    ts = {ph: S.target(cell, path, aliases=al, phase=ph) for ph, _ in phases}
    rundir = Path(rundir)

    def where(c, v, ph, *parts):
        base = rundir / c.name / f"value{v}"
        return (base / ph if ph else base).joinpath(*parts)

    cvp = [(c, v, ph, pn) for c in corners for v in (0, 1) for ph, pn in phases]
    helds = S.run_all([lambda c=c, v=v, ph=ph, pn=pn: S.hold_levels(ts[ph], c, v, pn, where(c, v, ph, "hold"), sp)
                       for c, v, ph, pn in cvp])
    jobs_ = [(c, v, ph, n, h[n]) for (c, v, ph, pn), h in zip(cvp, helds) for n in pn]
    # each node at the cap first (a node that holds there costs one run), then
    # the bisection where the cap upsets
    at_cap = S.run_all([lambda c=c, v=v, ph=ph, n=n, h=h: S.strike(
        ts[ph], c, v, [S.Strike(n, "N" if h == 1 else "P", cap)], where(c, v, ph, n, "cap"), sp)
        for c, v, ph, n, h in jobs_])
    if singles is not None:
        for (c, v, ph, n, h), o in zip(jobs_, at_cap):
            singles[(c.name, v, n)] = o
    crit = S.run_all([lambda c=c, v=v, ph=ph, n=n, h=h, o=o: S.critical_charge(
        ts[ph], c, v, [(n, "N" if h == 1 else "P")], where(c, v, ph, n), sp, cap_upsets=o.upset)
        for (c, v, ph, n, h), o in zip(jobs_, at_cap)])
    return [NodeQ(copy, cell, c.name, n, v, h, q, ph) for (c, v, ph, n, h), q in zip(jobs_, crit)]


def pair_study(cell, path, corners, rundir, s=None, singles=None, bisect=True):
    """pairs.study on the extracted netlist (module text, 2); singles: the
    node study's runs at the cap, reused."""
    s = s if s is not None else spec()
    nodes = S.storage_nodes(cell, s)
    return P.study(cell, corners=corners, rundir=rundir, netlist=path, aliases=aliases(cell, path, nodes),
                   bisect=bisect, singles=singles)


# ---- the link-cut copy ------------------------------------------------------------------------

def patch_text(patch=None):
    p = require_file(Path(patch) if patch else PATCH, "link-cut patch")
    text = p.read_text()
    if "DELIBERATE TEST BUG" not in text.splitlines()[0]:
        raise GateError(f"{p}: its first line does not say DELIBERATE TEST BUG")
    return p


def build_copy(base, patch=None, target=None):
    """Copy the crate (Cargo.toml, Cargo.lock, crates/) into base/src, apply
    the patch, build it with CARGO_TARGET_DIR `target` (default
    run/qcrit/target, kept between runs) and write its views into
    base/build. Returns base/build."""
    require_tool("cargo")
    require_tool("patch")
    p = patch_text(patch)
    base = Path(base)
    src = base / "src"
    if src.exists():
        shutil.rmtree(src)
    src.mkdir(parents=True)
    for f in ("Cargo.toml", "Cargo.lock"):
        shutil.copy(ROOT / f, src / f)
    shutil.copytree(ROOT / "crates", src / "crates")
    with open(p) as f:
        r = run(["patch", "-p1", "--no-backup-if-mismatch"], cwd=src, stdin=f)
    if r.returncode != 0:
        raise GateError(f"{p.name} does not apply to the crate: {r.stdout.strip()} {r.stderr.strip()}")
    target = Path(target) if target else run_dir("qcrit", "target", clean=False)
    env = dict(os.environ, CARGO_TARGET_DIR=str(target))
    r = run(["cargo", "build", "--release", "--locked", "-j", str(jobs())], cwd=src, env=env,
            log=base / "cargo.log")
    if r.returncode != 0:
        raise GateError(f"the patched copy does not build (see {base / 'cargo.log'})")
    out = base / "build"
    r = run([str(target / "release" / "apron"), "build", "--out", str(out)], cwd=src, log=base / "apron.log")
    if r.returncode != 0:
        raise GateError(f"the patched copy's generator failed (see {base / 'apron.log'})")
    return out


def link_cut_netlist(cell, base, patch=None):
    """Build the link-cut copy and extract its tb_<cell>; returns the netlist."""
    b = build_copy(base, patch)
    return pex.extract(f"tb_{cell}", gds=b / "gds" / f"tb_{cell}.gds", outdir=Path(base) / "pex")


def device_diff(product, copy, cell, nodes):
    """(removed, added): the MOS devices (model, d g s b, storage nodes by
    their spec names) in the product's extracted netlist and not in the
    copy's, and the other way round."""
    def devs(path):
        rename = {v: k for k, v in aliases(cell, path, nodes).items()}
        return sorted((m, tuple(rename.get(x, x) for x in n)) for _, m, n, _ in pex.devices(path))
    a, b = devs(product), devs(copy)
    rem, add = list(a), list(b)
    for d in a:
        if d in add:
            add.remove(d)
            rem.remove(d)
    return rem, add


def diff_text(rem, add):
    def one(d):
        m, (dr, g, so, bu) = d
        return f"{m} d={dr} g={g} s={so} b={bu}"
    return "; ".join([f"product {one(d)}" for d in rem] + [f"copy {one(d)}" for d in add])


# ---- the judgement ----------------------------------------------------------------------------

def least_node(records):
    """The record with the least critical charge (least charge seen to
    upset; "> cap" ranks above every number); the first of equals."""
    return S.least(records, key=lambda r: r.hi_fc)


def select(records, copy, cell, corner=None):
    return [r for r in records if r.copy == copy and r.cell == cell and (corner is None or r.corner == corner)]


def corner_names(records):
    out = []
    for r in records:
        if r.corner not in out:
            out.append(r.corner)
    return out


def check_coverage(records, copy, cell, nodes, corners, s=None):
    """Every node, stored value and corner has exactly one record, struck in
    the phase that holds the node (a flip-flop's master or slave, spec
    [storage.<cell>]; None for a latch); else GateError (nothing judged for
    it)."""
    phase_of = {n: ph for ph, pn in S.phases_of(cell, s) for n in pn}
    have = {}
    for r in select(records, copy, cell):
        if r.node in phase_of and r.phase != phase_of[r.node]:
            raise GateError(f"{cell} ({copy}): node {r.node} struck in phase {r.phase}, not in "
                            f"{phase_of[r.node]}, the phase that holds it")
        k = (r.corner, r.node, r.value)
        have[k] = have.get(k, 0) + 1
    want = [(c, n, v) for c in corners for n in nodes for v in (0, 1)]
    miss = [k for k in want if k not in have]
    if miss:
        c, n, v = miss[0]
        raise GateError(f"{cell} ({copy}): no critical charge for corner {c} node {n} value {v} "
                        f"({len(miss)} missing): nothing judged there")
    extra = [k for k, m in have.items() if m > 1 or k not in want]
    if extra:
        raise GateError(f"{cell} ({copy}): records not asked for or twice: {extra}")


def baseline(records, cell, corner):
    """The unhardened latch's least record at a corner; GateError if it is
    "> cap" (no baseline to compare with)."""
    rs = select(records, PRODUCT, cell, corner)
    if not rs:
        raise GateError(f"no critical charge of the baseline {cell} at corner {corner}")
    b = least_node(rs)
    if b.hi_fc is None:
        raise GateError(f"the baseline {cell} holds at the cap on every node at corner {corner}: no baseline")
    return b


def judge_hardened(records, cell, s=None):
    """Faults: each node of the hardened cell that upsets below the cap."""
    out = []
    for r in select(records, PRODUCT, cell):
        if r.hi_fc is not None:
            out.append(f"{r.where()}: upsets at {r.hi_fc:.2f} fC (holds at {r.crit.lo_fc:.2f}), "
                       f"below the cap {r.crit.cap_fc:g} fC")
    return out


def judge_link_cut(records, cell, base_cell, band, corners):
    """Faults: at each corner, the link-cut copy's least critical charge
    over nodes and values against the band around the baseline's."""
    out = []
    lo, hi = band
    for c in corners:
        b = baseline(records, base_cell, c)
        rs = select(records, LINK_CUT, cell, c)
        if not rs:
            raise GateError(f"no critical charge of the link-cut copy of {cell} at corner {c}")
        m = least_node(rs)
        if m.hi_fc is None:
            out.append(f"{cell} (link-cut copy) corner {c}: every node holds at the cap {m.crit.cap_fc:g} fC "
                       f"(\"> cap\"): the cut is not seen")
            continue
        ratio = m.hi_fc / b.hi_fc
        if not lo <= ratio <= hi:
            side = "above" if ratio > hi else "below"
            out.append(f"{m.where()}: least critical charge {m.hi_fc:.2f} fC is {ratio:.3f} times the baseline "
                       f"{b.cell} {b.hi_fc:.2f} fC ({b.node} value {b.value}), {side} the band "
                       f"[{lo:g}, {hi:g}]")
    return out


def judge(records, studies, s=None):
    """(ok, detail) of all results: records ([NodeQ]) and studies ({cell:
    pairs.Study} on the extracted netlists)."""
    s = s if s is not None else spec()
    q = qcrit_spec(s)
    corners = corner_names(records)
    if not corners:
        raise GateError("nothing judged: no critical charge")
    cells = q["baselines"] + q["hardened"]
    for cell in cells:
        check_coverage(records, PRODUCT, cell, S.storage_nodes(cell, s), corners, s)
    check_coverage(records, LINK_CUT, q["link_cut_cell"], S.storage_nodes(q["link_cut_cell"], s), corners, s)
    faults, parts = [], []
    for cell in q["hardened"]:
        f = judge_hardened(records, cell, s)
        faults += f
        if not f:
            n = len(select(records, PRODUCT, cell))
            parts.append(f"{cell}: every node > cap ({n} node/value/corner)")
    for base in q["baselines"]:
        for c in corners:
            b = baseline(records, base, c)
            ph = f" {b.phase}" if b.phase else ""
            parts.append(f"baseline {base} {c}: {b.hi_fc:.2f} fC ({b.node}{ph} value {b.value})")
    f = judge_link_cut(records, q["link_cut_cell"], q["baseline"], q["band"], corners)
    faults += f
    if not f:
        parts.append(f"link-cut copy within [{q['band'][0]:g}, {q['band'][1]:g}] x baseline at "
                     f"{', '.join(corners)}")
    for cell in q["hardened"]:
        if cell not in studies:
            raise GateError(f"{cell}: no pair study on its extracted netlist")
        st = studies[cell]
        if sorted(st.corners) != sorted(corners):
            raise GateError(f"{cell}: pair study corners {sorted(st.corners)} differ from {sorted(corners)}")
        ok, d = P.check_spec(st, s)
        (parts if ok else faults).append(d + " (extracted netlist)")
    if faults:
        return False, "; ".join(faults)
    return True, "; ".join(parts)


# ---- the report -------------------------------------------------------------------------------

def crit_text(q):
    if q.hi_fc is None:
        return f"> {q.cap_fc:g}"
    return f"{q.hi_fc:.2f}"


def ratio_text(hard, base):
    """DICE/unhardened: a number, or "> cap/baseline" (a lower bound) when
    the hardened cell holds at the cap."""
    if hard.hi_fc is None:
        return f"> {hard.crit.cap_fc / base.hi_fc:.1f} (> {hard.crit.cap_fc:g} / {base.hi_fc:.2f}: a lower bound)"
    return f"{hard.hi_fc / base.hi_fc:.2f}"


PHASE_TEXT = {None: "G = 0", "master": "master (CLK = 1)", "slave": "slave (CLK = 0)"}


def least_text(m):
    """node, phase and value of a least record ("every node" above the cap)."""
    if m.hi_fc is None:
        return "every node", "both"
    return f"{m.node}{' (' + m.phase + ')' if m.phase else ''}", str(m.value)


def render(records, studies, diff, s=None):
    """reports/qcrit.md from the records, the pair studies and the link-cut
    copy's device difference (diff_text)."""
    s = s if s is not None else spec()
    sp = S.strike_spec(s)
    q = qcrit_spec(s)
    res = sp["cap_fc"] / 2 ** sp["bisection_steps"]
    corners = corner_names(records)
    lo, hi = q["band"]
    L = ["# Critical charge of the storage cells (extracted netlists)", "",
         f"Made by `{COMMAND}` (flow/harden/qcrit.py, gate qcrit, on the strike",
         "bench of flow/harden/strike.py); tests/test_53_qcrit.py remakes it on every CI run and",
         "requires it to equal this file. The bar chart reports/qcrit.png is made by the same command.", "",
         "Netlists: tb_<cell> of each storage cell (tap | cell | tap) extracted by Magic with",
         "capacitance (flow/pex.py, `make pex`); the storage nodes are the nets Magic names",
         "<cell>_0.<node> from the layout's labels.",
         "Bench of a latch: write the value (G = 1, D = value), G falls, D goes to the other value 1 ns",
         "later. Bench of a flip-flop (RESET_B = 1): write the value with CLK = 0 (D = value); for a",
         "master node CLK rises and the master holds with CLK = 1 (the slave transparent); for a slave",
         f"node CLK rises, falls {S.CLK_HIGH_NS:g} ns later, and the slave holds with CLK = 0 (the master "
         "transparent);",
         "D goes to the other value 1 ns after the hold begins, so that only the holding loop keeps it.",
         f"{sp['strike_ns']:g} ns after the hold begins a double-exponential current pulse (tau_rise "
         f"{sp['tau_rise_ps']:g} ps, tau_fall {sp['tau_fall_ps']:g} ps)",
         "on one storage node: drawn out of a node at 1 (its N drain), driven into a node at 0 (its P",
         f"drain); Q is read {sp['settle_ns']:g} ns later. Upset: Q at the rail opposite to the stored value",
         "(within spec [tolerance] output_level_margin_v); for a flip-flop every node of the holding",
         "loop is read at the same time and must agree with Q. The held level of every storage node is",
         "read from a run with no strike.",
         f"Critical charge: bisection over {sp['bisection_steps']} runs between 0 and the cap "
         f"{sp['cap_fc']:g} fC (resolution {res:.2f} fC);",
         "the figure is the least charge seen to upset (the greatest seen to hold is one step below).",
         f"\"> {sp['cap_fc']:g}\": the cap does not upset.", ""]
    cells = []
    for b in q["baselines"]:
        cells += [b] + [h for h in q["hardened"] if q["base_of"][h] == b]
    L += ["## Critical charge per storage node (fC)", "",
          "| cell | node | hold state | stored value | node level | junction | " + " | ".join(corners) + " |",
          "|---|---|---|---|---|---|" + "---|" * len(corners)]

    def rows(copy, cell, label=None):
        out = []
        rs = select(records, copy, cell)
        keys = []
        for r in rs:
            if (r.node, r.value) not in keys:
                keys.append((r.node, r.value))
        nodes = S.storage_nodes(cell, s)
        keys.sort(key=lambda k: (nodes.index(k[0]), k[1]))
        for n, v in keys:
            by = {r.corner: r for r in rs if r.node == n and r.value == v}
            first = by[corners[0]]
            levels = {r.level for r in by.values()}
            lv = str(first.level) if len(levels) == 1 else "/".join(str(by[c].level) for c in corners)
            ph = f"{PHASE_TEXT[first.phase]} | " if label is not None else ""
            out.append(("| " if label is None else f"| {label} | ") + f"{n} | {ph}{v} | {lv} | {first.junction} | "
                       + " | ".join(crit_text(by[c].crit) for c in corners) + " |")
        return out

    for cell in cells:
        L += rows(PRODUCT, cell, cell)
    L += ["", "Least over nodes and values (and a flip-flop's two hold states), per cell and corner (fC);",
          "each hardened cell against the unhardened cell of its kind:", "",
          "| cell | corner | least | node | value | DICE/unhardened |", "|---|---|---|---|---|---|"]
    for c in corners:
        for base in q["baselines"]:
            b = baseline(records, base, c)
            n, v = least_text(b)
            L.append(f"| {base} | {c} | {crit_text(b.crit)} | {n} | {v} | baseline |")
            for cell in q["hardened"]:
                if q["base_of"][cell] != base:
                    continue
                m = least_node(select(records, PRODUCT, cell, c))
                n, v = least_text(m)
                L.append(f"| {cell} | {c} | {crit_text(m.crit)} | {n} | {v} | {ratio_text(m, b)} |")
    L += ["", f"Gate: every node of {', '.join(q['hardened'])} at every corner and stored value",
          f"(a flip-flop's in the hold state of its latch) is \"> {sp['cap_fc']:g}\". The unhardened cells' "
          "least critical",
          f"charges ({', '.join(q['baselines'])}) are the baselines: reported, not judged.", ""]
    # the flip-flops' least, for the comparison table
    fb = q["baselines"][1]
    flops = [fb] + [h for h in q["hardened"] if q["base_of"][h] == fb]
    L += ["## Least critical charge of the flip-flops", "",
          "The least critical charge over every storage node, stored value and hold state of each",
          "flip-flop (fC), from the table above:", "",
          "| cell | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for cell in flops:
        L.append(f"| {cell} | " + " | ".join(crit_text(least_node(select(records, PRODUCT, cell, c)).crit)
                                            for c in corners) + " |")
    for cell in flops[1:]:
        L.append(f"| {cell} / {fb} | " + " | ".join(
            ratio_text(least_node(select(records, PRODUCT, cell, c)), baseline(records, fb, c))
            for c in corners) + " |")
    L.append("")
    # link cut
    lcc = q["link_cut_cell"]
    L += ["## Link-cut copy", "",
          f"tests/damage/dice_link_cut.patch (a deliberate test bug) applied to a copy of the crate cuts one",
          f"feedback link of {lcc}; the copy is built, extracted and struck as above. Its extracted",
          f"netlist differs from the product's in: {diff}.", "",
          "| node | stored value | node level | junction | " + " | ".join(corners) + " |",
          "|---|---|---|---|" + "---|" * len(corners)]
    L += rows(LINK_CUT, lcc)
    L += ["", f"Least over nodes and values against the baseline {q['baseline']} "
          f"(spec [strike] link_cut_band [{lo:g}, {hi:g}]):",
          "", "| corner | link-cut least (fC) | node | value | baseline (fC) | ratio | in band |",
          "|---|---|---|---|---|---|---|"]
    for c in corners:
        b = baseline(records, q["baseline"], c)
        m = least_node(select(records, LINK_CUT, lcc, c))
        if m.hi_fc is None:
            L.append(f"| {c} | {crit_text(m.crit)} | every node | both | {b.hi_fc:.2f} | - | no (> cap) |")
        else:
            r = m.hi_fc / b.hi_fc
            L.append(f"| {c} | {m.hi_fc:.2f} | {m.node} | {m.value} | {b.hi_fc:.2f} | {r:.3f} | "
                     f"{'yes' if lo <= r <= hi else 'no'} |")
    # pairs
    for cell in q["hardened"]:
        st = studies[cell]
        flop = any(ph is not None for ph in st.phases)
        L += ["", f"## Sensitive junction pairs of {cell} (extracted netlist)", "",
              f"Every pair of relevant junctions of one stored value struck at once, {sp['cap_fc']:g} fC on each",
              "(flow/harden/pairs.py's study on the extracted netlist)"
              + ("; the two-junction critical charge" if st.bisected else "."),
              ]
        if st.bisected:
            L += ["(equal on both junctions) of each pair that upsets."]
        if flop:
            L += ["Pairs are struck in the hold state of one latch ("
                  + "; ".join(f"{', '.join(pn)} in the {PHASE_TEXT[ph]} hold state" for ph, pn in st.phases.items())
                  + "):",
                  "two junctions of that latch, or one of it and one of the other latch, whose nodes are then",
                  "driven through its open pass devices."]
        if not st.bisected:
            L += [P.NOT_BISECTED]
        L += ["", "| corner | value | junction 1 | junction 2 | result | two-junction critical charge (fC) |",
              "|---|---|---|---|---|---|"]
        for c in st.corners:
            cs = st.corners[c]
            for v in sorted(cs.pairs):
                for o in sorted(cs.pairs[v], key=lambda o: o.junctions):
                    p = o.junctions
                    qq = (crit_text(cs.critical[(v, p)]) if (v, p) in cs.critical
                          else "not bisected" if o.upset else f"> {sp['cap_fc']:g}")
                    L.append(f"| {c} | {v} | {p[0]} | {p[1]} | {'upset' if o.upset else 'holds'} | {qq} |")
        L += ["", "Sensitive pairs found (over both values):", ""]
        sets = st.sensitive()
        for c in st.corners:
            L.append(f"- {c}: {len(sets[c])} pairs: " + ", ".join(P.pair_str(p) for p in sorted(sets[c])))
        want = P.spec_pairs(cell, s)
        same = all(sets[c] == want for c in st.corners)
        L += ["", (f"The spec's list [storage.{cell}] sensitive (which the hardening deck spaces) equals "
                   "this set at every corner." if same else
                   f"The spec's list [storage.{cell}] sensitive differs from this set: the gate fails."), ""]
    return "\n".join(L) + "\n"


# ---- the chart ------------------------------------------------------------------------------

def chart_data(records, s=None):
    s = s if s is not None else spec()
    q = qcrit_spec(s)
    cap = S.strike_spec(s)["cap_fc"]
    corners = corner_names(records)
    groups = []
    cells = []
    for b in q["baselines"]:
        cells += [b] + [h for h in q["hardened"] if q["base_of"][h] == b]
    for copy, cell in [(PRODUCT, c) for c in cells] + [(LINK_CUT, q["link_cut_cell"])]:
        label = cell if copy == PRODUCT else f"{cell} link-cut copy"
        bars = []
        for r in select(records, copy, cell, corners[0]):
            vals = {c: next(x.hi_fc for x in select(records, copy, cell, c) if x.node == r.node and x.value == r.value)
                    for c in corners}
            bars.append({"label": f"{r.node} v{r.value}", "values": vals})
        groups.append({"label": label, "bars": bars})
    base = {c: baseline(records, q["baseline"], c).hi_fc for c in corners}
    others = [{"label": b, "values": {c: baseline(records, b, c).hi_fc for c in corners}}
              for b in q["baselines"] if b != q["baseline"]]
    return {"cap_fc": cap, "corners": corners, "groups": groups, "baseline": base, "band": list(q["band"]),
            "baseline_label": q["baseline"], "other_baselines": others}


def chart(data, out, python=None):
    """Draw the bar chart (flow/harden/qcrit_chart.py under python, default
    run/venv/bin/python) into out; GateError if the interpreter or
    matplotlib is missing or the chart is not written."""
    py = Path(python) if python else VENV_PYTHON
    if not py.exists():
        raise GateError(f"no Python with matplotlib at {py} (make venv)")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    js = run_dir("qcrit", "chart") / "chart.json"
    js.write_text(json.dumps(data, indent=1, sort_keys=True))
    r = run([str(py), str(CHART_SCRIPT), str(js), str(out)], tool="python")
    if r.returncode != 0:
        raise GateError(f"the chart could not be drawn with {py}: {(r.stderr or r.stdout).strip()[-400:]}")
    if not out.is_file() or out.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        raise GateError(f"the chart {out} was not written")
    return out


# ---- the gate -------------------------------------------------------------------------------

@dataclass
class Results:
    records: list
    studies: dict
    diff: str
    rundir: Path

    def runs(self):
        """The count of strike runs made (one folder, one deck each)."""
        return sum(1 for _ in Path(self.rundir).rglob("strike.cir"))


def collect(pex_dir=None, rundir=None, corners=None, s=None):
    """Run every simulation of the gate (module text, 1-3); returns Results."""
    s = s if s is not None else spec()
    q = qcrit_spec(s)
    cs = ng.corners(characterised=True) if corners is None else [
        c if isinstance(c, ng.Corner) else ng.corner(c) for c in corners]
    if not cs:
        raise GateError("nothing simulated: no characterised corner")
    rundir = Path(rundir) if rundir else run_dir("qcrit", "runs")
    cells = q["baselines"] + q["hardened"]
    nets = {c: netlist(c, pex_dir) for c in cells}
    records, singles = [], {c: {} for c in cells}
    for cell in cells:
        records += node_study(cell, nets[cell], cs, rundir / PRODUCT / cell, PRODUCT, s, singles[cell])
    studies = {cell: pair_study(cell, nets[cell], cs, rundir / "pairs" / cell, s, singles[cell],
                                bisect=P.bisects(cell, s)) for cell in q["hardened"]}
    lcc = q["link_cut_cell"]
    cut = link_cut_netlist(lcc, run_dir("qcrit", "link_cut"))
    rem, add = device_diff(nets[lcc], cut, lcc, S.storage_nodes(lcc, s))
    if len(rem) != 1 or len(add) != 1:
        raise GateError(f"the link-cut copy of {lcc} differs from the product in {len(rem)}/{len(add)} devices, "
                        f"not one: {diff_text(rem, add)}")
    records += node_study(lcc, cut, cs, rundir / LINK_CUT / lcc, LINK_CUT, s)
    return Results(records, studies, diff_text(rem, add), rundir)


def verdict(results, write=False, s=None, chart_python=None):
    """(ok, detail): judge, render, compare or write the report, draw the chart."""
    s = s if s is not None else spec()
    ok, detail = judge(results.records, results.studies, s)
    text = render(results.records, results.studies, results.diff, s)
    faults = [] if ok else [detail]
    out = CHART if write else CHECK_CHART
    chart(chart_data(results.records, s), out, chart_python)
    parts = [detail] if ok else []
    if write:
        REPORT.write_text(text)
        parts.append(f"wrote {REPORT.relative_to(ROOT)} and {CHART.relative_to(ROOT)}")
    else:
        if not REPORT.is_file():
            raise GateError(f"{REPORT} missing")
        if REPORT.read_text() != text:
            faults.append(f"{REPORT.relative_to(ROOT)} is stale: run {COMMAND}")
        parts.append(f"chart {out.relative_to(ROOT)}")
    runs = f"{results.runs()} strike runs"
    if faults:
        return False, "; ".join(faults) + f" ({runs})"
    return True, "; ".join(parts + [runs])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--pex-dir", default=None)
    a = ap.parse_args()
    s = spec()
    return verdict(collect(a.pex_dir, s=s), a.write, s)


if __name__ == "__main__":
    main_wrapper("qcrit", main)
