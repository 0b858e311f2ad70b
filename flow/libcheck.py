"""Gate "libcheck": the committed Liberty files against freshly regenerated
ones, and OpenSTA reading each file.

usage: libcheck.py [--committed DIR] [--regen DIR] [--corners a,b]
  --committed  folder of the committed files (default: the paths named by
               spec [corners.*] liberty, i.e. lib/)
  --regen      folder of the regenerated files (default build/lib, written
               by flow/char/characterise.py)

(1) Comparison, for every characterised corner. Both files are parsed into
    groups, simple and complex attributes (comments are not compared). The
    two trees must have the same structure: the same groups with the same
    names in the same order (cells, pins, pg_pins, timing arcs, tables,
    leakage states), the same attribute names in the same order, the same
    table indices (index_1, index_2 compared exactly) and the same table
    sizes, and equal text for every non-numeric value. Any structural
    difference fails.
    Every numeric figure c (committed) is compared with its regenerated
    value r (spec [tolerance]):
      * time figures (the values of cell_rise, cell_fall, rise_transition,
        fall_transition, the latches' and flip-flops' rise_constraint and
        fall_constraint tables (setup, hold, recovery, removal, pulse
        width), and max_transition /
        default_max_transition, all in time_unit = 1 ns) pass when
        |c - r| <= liberty_regen_rel * |r|  OR  |c - r| <= liberty_regen_abs_ns;
      * every other figure (capacitance, internal energy, leakage, area,
        voltage, temperature, ...) has no absolute term, because the
        absolute tolerance of the specification is a time: it passes only
        when |c - r| <= liberty_regen_rel * |r| (0 against 0 passes).
(2) OpenSTA (`sta`) reads each committed and each regenerated file with
    read_liberty and lists its cells: a non-zero exit, a crash, any line
    with "Warning" or "Error", a missing end marker, or a cell list that
    differs from spec [library] cells (the latch cells and the flip-flops
    included) fails.
(3) Each file, parsed: its cells are the specification's cells, in the
    specification's order, each once; its limits
    (default_max_transition, default_max_capacitance, every input pin's
    max_transition and every output pin's max_capacitance, the tie cells'
    outputs included) equal the specification's (liberty.limit_problems).
A judged FAIL names the corner, the file and the figure (group path and
attribute), structure or OpenSTA line. The gate cannot run (GateError) on a
missing, empty or unparsable file, a missing `sta`, an OpenSTA run that
exits non-zero, crashes or does not reach the end of its script, or no
characterised corner.
"""
import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "char"))
import cellinfo  # noqa: E402  (the specification's cell roles)
import liberty as lb  # noqa: E402
import ngspice as ng  # noqa: E402
from common import ROOT, GateError, main_wrapper, require_file, require_tool, run, run_dir, spec  # noqa: E402

TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
               "fall_constraint"}
TIME_ATTRS = {"max_transition", "default_max_transition"}
INDEX_NAMES = {"index_1", "index_2", "index_3"}
_NUM = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def is_num(s):
    return bool(_NUM.match(s.strip()))


def within(c, r, time_figure, rel, abs_ns):
    """The verdict on one figure: see the module docstring."""
    d = abs(c - r)
    if d <= rel * abs(r):
        return True
    return time_figure and d <= abs_ns


def label(g):
    """A group's name in a verdict: its arguments, or for a group without
    (timing, internal_power, leakage_power) the attributes that tell it
    from its siblings: related_pin, timing_type, when."""
    if g.args and any(x.strip() for x in g.args):
        return ",".join(g.args)
    a = g.attrs()
    return " ".join(f"{k} {a[k]}" for k in ("related_pin", "timing_type", "when") if k in a)


def compare_trees(a, b, rel, abs_ns, path="", out=None, limit=50):
    """Differences of committed tree a against regenerated tree b (list of
    text); a group is named by label()."""
    out = [] if out is None else out
    here = f"{path}/{a.type}({label(a)})"
    if a.type != b.type or a.args != b.args:
        out.append(f"structure: {here} against {b.type}({label(b)})")
        return out
    ka = [_key(x) for x in a.items]
    kb = [_key(x) for x in b.items]
    if ka != kb:
        miss = [k for k in kb if k not in ka]
        extra = [k for k in ka if k not in kb]
        out.append(f"structure: {here}: items differ (missing {miss[:5]}, extra {extra[:5]}"
                   + (", order differs" if not miss and not extra else "") + ")")
        return out
    timeish = a.type in TIME_TABLES
    for x, y in zip(a.items, b.items):
        if len(out) >= limit:
            return out
        if isinstance(x, lb.Group):
            compare_trees(x, y, rel, abs_ns, here, out, limit)
        elif isinstance(x, lb.Attr):
            if is_num(x.value) and is_num(y.value) and not x.quoted and not y.quoted:
                c, r = float(x.value), float(y.value)
                if not within(c, r, x.name in TIME_ATTRS, rel, abs_ns):
                    out.append(f"figure: {here}/{x.name}: committed {x.value}, regenerated {y.value}")
            elif x.value != y.value or x.quoted != y.quoted:
                out.append(f"structure: {here}/{x.name}: {x.value!r} against {y.value!r}")
        else:  # complex attribute
            if x.name in INDEX_NAMES:
                if lb.numbers(",".join(x.args)) != lb.numbers(",".join(y.args)):
                    out.append(f"structure: {here}/{x.name}: indices ({','.join(x.args)}) against ({','.join(y.args)})")
            elif x.name == "values":
                ra = [lb.numbers(s) for s in x.args]
                rb = [lb.numbers(s) for s in y.args]
                if [len(r) for r in ra] != [len(r) for r in rb]:
                    out.append(f"structure: {here}/values: table size differs")
                    continue
                for i, (r1, r2) in enumerate(zip(ra, rb)):
                    for j, (c, r) in enumerate(zip(r1, r2)):
                        if not within(c, r, timeish, rel, abs_ns):
                            out.append(f"figure: {here}/values[{i}][{j}]: committed {c:g}, regenerated {r:g}")
            elif x.args != y.args:
                if len(x.args) == len(y.args) and all(is_num(p) and is_num(q) for p, q in zip(x.args, y.args)):
                    for p, q in zip(x.args, y.args):
                        if not within(float(p), float(q), False, rel, abs_ns):
                            out.append(f"figure: {here}/{x.name}: ({','.join(x.args)}) against ({','.join(y.args)})")
                            break
                else:
                    out.append(f"structure: {here}/{x.name}: ({','.join(x.args)}) against ({','.join(y.args)})")
    return out


def _key(x):
    if isinstance(x, lb.Group):
        return ("group", x.type, label(x))
    if isinstance(x, lb.Attr):
        return ("attr", x.name)
    return ("complex", x.name)


def parse(path):
    """lb.parse, a failure naming the file (GateError)."""
    try:
        return lb.parse(path)
    except GateError as e:
        raise GateError(f"{Path(path).name}: {e}")


def compare_files(committed, regen, rel=None, abs_ns=None):
    t = spec()["tolerance"]
    rel = t["liberty_regen_rel"] if rel is None else rel
    abs_ns = t["liberty_regen_abs_ns"] if abs_ns is None else abs_ns
    a = parse(require_file(committed, "committed Liberty"))
    b = parse(require_file(regen, "regenerated Liberty"))
    return compare_trees(a, b, rel, abs_ns)


STA_SCRIPT = """read_liberty {path}
foreach c [get_lib_cells */*] {{ puts "APRON_CELL [get_name $c]" }}
puts "APRON_STA_DONE"
"""


def sta_read(path, rundir):
    """Problems OpenSTA has reading a Liberty file (empty list: none)."""
    require_tool("sta")
    path = Path(path).resolve()
    require_file(path, "Liberty")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    tcl = rundir / f"read_{path.stem}.tcl"
    tcl.write_text(STA_SCRIPT.format(path=str(path)))
    p = run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=rundir)
    text = (p.stdout or "") + (p.stderr or "")
    log = rundir / f"read_{path.stem}.log"
    log.write_text(text)
    bad = [l for l in text.splitlines() if re.search(r"warning|error", l, re.I)]
    if p.returncode != 0 or "APRON_STA_DONE" not in text:
        raise GateError(f"OpenSTA could not read {path.name} (exit {p.returncode}"
                        + ("" if "APRON_STA_DONE" in text else ", did not reach the end of its script")
                        + (f"; {bad[0].strip()}" if bad else "") + f"; see {log})")
    probs = [f"OpenSTA: {l.strip()}" for l in bad[:5]]
    cells = sorted(l.split()[1] for l in text.splitlines() if l.startswith("APRON_CELL "))
    want = sorted(cellinfo.liberty_cells())
    if "APRON_STA_DONE" in text and cells != want:
        probs.append(f"OpenSTA sees cells {cells}, the specification's cells are {want}")
    return probs


def cell_set_problems(lib, path):
    """The cells of a parsed Liberty file against the specification: every
    [library] cell (the latch cells and the flip-flops included), in the
    specification's order, each once. Returns text naming the file and the
    cells (empty: none)."""
    want = cellinfo.liberty_cells()
    got = [g.args[0] if g.args else "" for g in lib.groups("cell")]
    probs = []
    for c in want:
        if c not in got:
            probs.append(f"{Path(path).name}: cell {c} missing (the specification's cells)")
    for c in got:
        if c not in want:
            probs.append(f"{Path(path).name}: cell {c} is not in the specification's cells")
    for c in sorted({c for c in got if got.count(c) > 1}):
        probs.append(f"{Path(path).name}: cell {c} {got.count(c)} times")
    if not probs and got != want:
        probs.append(f"{Path(path).name}: cells in the order {got}, the specification's order is {want}")
    return probs


def check(committed_dir=None, regen_dir=None, corner_names=None, rundir=None):
    """(ok, detail) of the libcheck gate. Every corner and file is tried;
    if any part cannot run, the gate cannot run (GateError), and the message
    also gives the judged differences found in the other parts."""
    rundir = Path(rundir) if rundir else run_dir("libcheck")
    regen_dir = Path(regen_dir) if regen_dir else ROOT / "build" / "lib"
    cs = ng.corners(characterised=True, names=corner_names)
    if not cs:
        raise GateError("nothing judged: no characterised corner")
    problems, notes, cannot = [], [], []
    for c in cs:
        com = Path(committed_dir) / Path(c.liberty).name if committed_dir else ROOT / c.liberty
        reg = regen_dir / Path(c.liberty).name
        try:
            diffs = compare_files(com, reg)
            if diffs:
                problems.append(f"{c.name}: {len(diffs)}+ differences: " + "; ".join(diffs[:3]))
            else:
                notes.append(f"{c.name} within tolerance")
        except GateError as e:
            cannot.append(f"{c.name}: {e}")
        for which, p in (("committed", com), ("regenerated", reg)):
            try:
                parsed = parse(p)
                lim = lb.limit_problems(parsed, spec()["liberty"])
                if lim:
                    problems.append(f"{c.name} {which} {p.name}: limits: " + "; ".join(lim[:3]))
                cs_probs = cell_set_problems(parsed, p)
                if cs_probs:
                    problems.append(f"{c.name} {which}: " + "; ".join(cs_probs[:3]))
            except GateError as e:
                cannot.append(f"{c.name} {which}: {e}")
                continue
            try:
                sp = sta_read(p, rundir / c.name / which)
            except GateError as e:
                cannot.append(f"{c.name} {which}: {e}")
                continue
            if sp:
                problems.append(f"{c.name} {which} {p.name}: " + "; ".join(sp[:3]))
    if cannot:
        raise GateError(" | ".join(cannot) + (f" (judged: {' | '.join(problems)})" if problems else ""))
    if problems:
        return False, " | ".join(problems)
    latches = spec()["library"].get("latch_cells", [])
    flops = cellinfo.flop_cells()
    return True, (f"{', '.join(notes)}; limits equal the specification's; cells are the specification's"
                  + (f" (latch cells {', '.join(latches)} included)" if latches else "")
                  + (f" (flip-flops {', '.join(flops)} included)" if flops else "")
                  + f"; OpenSTA read {2 * len(cs)} files without a warning")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--committed", default=None)
    ap.add_argument("--regen", default=None)
    ap.add_argument("--corners", default=None)
    a = ap.parse_args()
    return check(a.committed, a.regen, a.corners.split(",") if a.corners else None)


if __name__ == "__main__":
    main_wrapper("libcheck", main)
