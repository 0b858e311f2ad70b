"""LVS gate: the kit's run_lvs.py compares each cell's bench layout
(tb_<cell> = tap | cell | tap) with a wrapper schematic that instantiates the
cell BY POSITION, in the pin order of the cell's Verilog model followed by
VDD VSS, using the subcircuit from cdl/apron.cdl.

The kit's runner exits 0 even when the netlists differ, so the verdict is
read from two places: the log ("Netlists match" / "Netlists don't match")
and the circuit status in the .lvsdb; a pass needs both. A log with no
single verdict, a missing or unreadable .lvsdb, or a missing tool or input
cannot run (GateError). A mismatch is a judged FAIL that names what differs,
read from the .lvsdb's cross-reference (lvsdb_mismatches): the nets,
devices and pins whose pair does not match, that exist on one side only, or
whose names differ (a port swap pairs the nets by topology, under different
names); in a cell's bench the schematic's names are given as
<cell>:<name> (e.g. apron_buf_1:X). When the cross-reference names nothing
(the kit's strict port check alone failed), the cell and the log's verdict
are named. The report lists the devices compared, with W and L.

Storage nodes keep their names. For each node of spec [storage.<cell>]
(the nodes of a storage cell, labelled on Metal1 inside the cell), the
cross-reference must pair the schematic net of that name inside the cell
(<k>.X0 in the flattened bench schematic, reported as <cell>:X0) with a
layout net carrying that label and no other (storage_problems): a missing
label, a label on the wrong net, or a second label on the node's net fails
the cell, naming the node, even when the kit's compare matched. The flat
extraction makes the cell's own label a layout-only pin of the bench; for
a storage node's label that pin, and the net pair named X0 / <k>.X0, are
not reported as differences.

Tie cells (one output, no signal input), latches and flip-flops sit
between two taps like the logic cells; their wrapper instance is their
Verilog port order then VDD VSS, as for every cell.

Cells without devices (tap, fill) extract as empty circuits that the kit's
LVS cannot compare on their own (it flags the missing ports). Each is
checked beside an inverter that has no ties of its own: lvs_apron_tap is
inv_1 | tap and lvs_apron_fill_k is inv_1 | fill_k | tap. The inverter's
bulks reach VSS and VDD only through the tap (and the fill's bands), so an
untied well, a broken rail or a rail short fails LVS. The DC benches of
flow/sim_dc.py check the same cells in simulation.

usage: lvs.py [CELL ...]                                  (default: every cell)
       lvs.py --gds FILE --top TOP --cdl FILE [--deep]    one layout
"""
import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, GateError, main_wrapper, pdk_root, python_exe, require_file, run, run_dir, spec  # noqa: E402

MATCH = "Congratulations! Netlists match."
NOMATCH = "Netlists don't match"


def verilog_ports(verilog, module):
    """Port list of `module` in a Verilog file, in declaration order."""
    text = require_file(Path(verilog), "Verilog models").read_text()
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\s*(\((.*?)\))?\s*;", text, re.S)
    if not m:
        raise GateError(f"module {module} not found in {verilog}")
    body = m.group(2) or ""
    ports = []
    for p in body.split(","):
        p = p.strip()
        if not p:
            continue
        # ANSI style "input wire A" -> last word
        ports.append(p.split()[-1])
    return ports


def cdl_blocks(cdl_text):
    """{name: (ports, [body lines])} of every .SUBCKT in a CDL text."""
    out, cur = {}, None
    for line in cdl_text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            cur = t[1]
            out[cur] = ([x for x in t[2:] if "=" not in x], [])
        elif t[0].upper() == ".ENDS":
            cur = None
        elif cur:
            out[cur][1].append(line)
    return out


def bench_of(cell):
    """(bench top name, [(instance master, label prefix or None)]) used to
    check `cell`: logic cells sit between two taps; the deviceless tap and
    fill cells are checked beside an inverter whose bulks reach the rails
    only through them (inv_1 | tap, inv_1 | fill | tap): an empty circuit
    cannot be compared on its own, the kit's LVS flags its missing ports."""
    lib = spec()["library"]
    tap = lib["tap_cell"]
    inv = f"{lib['prefix']}_inv_1"
    if cell == tap:
        return f"lvs_{cell}", [(inv, ""), (tap, None)]
    if cell in lib["fill_cells"]:
        return f"lvs_{cell}", [(inv, ""), (cell, None), (tap, None)]
    return f"tb_{cell}", [(tap, None), (cell, ""), (tap, None)]


def wrapper_netlist(cell, cdl_path, verilog_path, out_path):
    """Write the bench schematic for `cell` (see bench_of): each instance by
    position, in its Verilog model's port order followed by VDD VSS, using
    the subcircuits of cdl_path. Returns the bench's top name."""
    cdl_text = require_file(Path(cdl_path), "CDL").read_text()
    blocks = cdl_blocks(cdl_text)
    top, insts = bench_of(cell)
    lines, top_ports = [], []
    for i, (master, prefix) in enumerate(insts):
        if master not in blocks:
            raise GateError(f"no subcircuit {master} in {cdl_path}")
        vports = verilog_ports(verilog_path, master)
        if prefix is None and vports:
            raise GateError(f"{master} has signal ports but is placed unlabelled in {top}")
        nets = [f"{prefix}{p}" for p in vports] + ["VDD", "VSS"]
        top_ports += [n for n in nets[:-2] if n not in top_ports]
        lines.append(f"X{i} {' '.join(nets)} {master}")
    text = [cdl_text.rstrip(), "", f"* bench schematic written by flow/lvs.py: instances by position, Verilog port order",
            f".SUBCKT {top} {' '.join(top_ports + ['VDD', 'VSS'])}", *lines, ".ENDS", ""]
    Path(out_path).write_text("\n".join(text))
    return top


def combine_parallel(lines):
    """[(model, W um, L um)] of the MOS lines of one subcircuit, parallel
    devices combined as KLayout's LVS combines them before it compares
    (netlist simplification): devices of one model and L whose gate, bulk
    and pair of source/drain nets are the same become one device with the
    sum of their W. The layout side of the lvsdb holds devices combined this
    way, so the schematic's list is combined the same way to be compared."""
    groups = {}
    order = []
    for line in lines:
        t = line.split()
        (model, w, l), = _devices_of_lines([line])
        nets = [x for x in t[1:] if "=" not in x and not x.startswith("sg13_")]
        if len(nets) != 4:
            raise GateError(f"cannot read the MOS terminals of {line!r}")
        d, g, s, b = nets
        key = (model, l, g, b, frozenset((d, s)))
        if key not in groups:
            order.append(key)
            groups[key] = 0.0
        groups[key] += w
    return [(k[0], round(groups[k], 6), k[1]) for k in order]


def schematic_devices(cdl_path, top):
    """Devices of `top` flattened through its X instances, parallel devices
    of each subcircuit combined (combine_parallel): [(model, W um, L um)]."""
    blocks = cdl_blocks(Path(cdl_path).read_text())
    out = []

    def walk(name, depth=0):
        if depth > 20:
            raise GateError("schematic hierarchy too deep")
        mos = []
        for line in blocks[name][1]:
            t = line.split()
            models = [x for x in t if x.startswith("sg13_")]
            if models:
                mos.append(line)
            elif t[0][0] in "Xx":
                master = [x for x in t[1:] if "=" not in x][-1]
                if master not in blocks:
                    raise GateError(f"unknown subcircuit {master}")
                walk(master, depth + 1)
        out.extend(combine_parallel(mos))
    walk(top)
    return out


def log_verdict(text, what="LVS"):
    """True for "Netlists match", False for "Netlists don't match"; a log with
    neither or both is undecided and raises GateError."""
    has_match, has_nomatch = MATCH in text, NOMATCH in text
    if has_match == has_nomatch:
        raise GateError(f"no single LVS verdict in the log of {what}")
    return has_match


def read_xref(lvsdb):
    """(database, cross-reference) of a KLayout .lvsdb: the caller keeps the
    database while it reads the cross-reference, which lives inside it. A
    missing or unreadable file, or one without a cross-reference, raises
    GateError."""
    import klayout.db as kdb
    require_file(Path(lvsdb), "LVS database")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as e:
        raise GateError(f"LVS database {lvsdb} cannot be read: {e}")
    xref = lvs.xref()
    if xref is None:
        raise GateError(f"LVS database {lvsdb} holds no cross-reference")
    return lvs, xref


def lvsdb_status(lvsdb, top):
    """Match status of circuit `top` in a KLayout .lvsdb: True, False, or GateError."""
    import klayout.db as kdb
    _db, xref = read_xref(lvsdb)
    found = None
    all_ok = True
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        st = cp.status()
        good = st in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
        all_ok &= good
        for c in (a, b):
            if c is not None and c.name == top:
                found = good
    if found is None:
        raise GateError(f"circuit {top} not in the LVS database {lvsdb}")
    return found and all_ok


def _status_names():
    import klayout.db as kdb
    X = kdb.NetlistCrossReference
    return {X.Match: "match", X.MatchWithWarning: "match with warning", X.Mismatch: "mismatch",
            X.NoMatch: "no match", X.Skipped: "skipped", X.None_: "no status"}


def lvsdb_mismatches(lvsdb, storage=None):
    """What differs, from the cross-reference of a KLayout .lvsdb: a list of
    text lines, one per net, device or pin (and circuit) whose pair is not a
    match (in a circuit that does not match, a device pair matched only with
    a warning counts too), that has no partner on the other side, or (nets
    and pins) whose
    layout name differs from the schematic name. Unnamed layout nets ($n)
    are not compared by name, except that a schematic port net paired with
    one is reported (its pin label is missing in the layout). GateError if
    the file cannot be read.

    storage: {schematic net name: layout net name} of the storage nodes
    inside the cell of a bench (e.g. {"1.X0": "X0"}; see storage_names): a
    net pair with exactly these two names is the named storage node, not a
    difference, and the layout's pin that the flat extraction makes of the
    cell's own label (pin X0, layout only) is not reported either. Whether
    each storage node's label sits on its net is judged by
    storage_problems."""
    import klayout.db as kdb
    storage = dict(storage or {})
    storage_labels = set(storage.values())
    _db, xref = read_xref(lvsdb)
    X = kdb.NetlistCrossReference
    good = (X.Match, X.MatchWithWarning)
    st = _status_names()
    out = []

    def nm(o):
        return o.expanded_name() if o is not None else None

    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is None or b is None:
            out.append(f"circuit {a.name if a else b.name}: {'layout' if a else 'schematic'} only")
            continue
        circuit_ok = cp.status() in good
        if not circuit_ok:
            out.append(f"circuit {a.name}: {st.get(cp.status(), cp.status())}")
        for kind, pairs in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp)),
                            ("device", xref.each_device_pair(cp))):
            for pp in pairs:
                la, sb = nm(pp.first()), nm(pp.second())
                if kind == "pin" and sb is None and la in storage_labels:
                    continue    # the layout's pin made of a storage node's label
                if kind == "net" and la is not None and sb in storage and la == storage[sb] and pp.status() in good:
                    continue    # the storage node's net, named in both
                if la is None or sb is None:
                    out.append(f"{kind} {la or sb}: {'layout' if la else 'schematic'} only")
                elif pp.status() not in good:
                    out.append(f"{kind} {la} (layout) / {sb} (schematic): {st.get(pp.status(), pp.status())}")
                elif kind == "device" and not circuit_ok and pp.status() == X.MatchWithWarning:
                    # in a circuit that does not match: the device pair the
                    # compare could only match with a warning (e.g. its W or
                    # L outside the tolerance)
                    out.append(f"device {la} (layout) / {sb} (schematic): matched with a warning")
                elif kind != "device" and not la.startswith("$") and la.upper() != sb.upper():
                    out.append(f"{kind} {la} (layout) / {sb} (schematic): names differ")
                elif kind == "net" and la.startswith("$") and pp.second().pin_count() > 0:
                    # a port net of the schematic paired with an unnamed
                    # layout net: its pin label is not on it in the layout
                    out.append(f"net {sb} (schematic): its layout net {la} carries no {sb} label")
    return out


def storage_names(cell):
    """{schematic net name: layout net name} of the storage nodes of `cell`
    (spec [storage.<cell>] nodes) in its bench (bench_of): the bench
    schematic is flattened, so the cell's net X0 is <k>.X0, k the cell's
    instance number; the layout's label X0 inside the cell names its net
    X0. Empty for a cell without storage nodes."""
    nodes = spec().get("storage", {}).get(cell, {}).get("nodes", [])
    _, insts = bench_of(cell)
    k = [i for i, (m, _) in enumerate(insts) if m == cell]
    if nodes and len(k) != 1:
        raise GateError(f"{cell}: not placed once in its bench {insts}")
    return {f"{k[0]}.{n}": n for n in nodes}


def storage_problems(lvsdb, top, storage):
    """For each storage node ({schematic net: layout name}, storage_names),
    from the cross-reference of circuit `top`: the schematic's net of that
    name must be paired with a layout net carrying exactly that label (one
    name, no other), and no layout net paired with another schematic net
    may carry it. A missing label (the layout net is unnamed, $n), a label
    on the wrong net, or a second label on the node's net is a problem
    naming the node. GateError if the file cannot be read or holds no
    circuit `top`."""
    if not storage:
        return []
    _db, xref = read_xref(lvsdb)
    cps = [cp for cp in xref.each_circuit_pair()
           if any(c is not None and c.name == top for c in (cp.first(), cp.second()))]
    if len(cps) != 1:
        raise GateError(f"circuit {top}: {len(cps)} circuit pairs in the LVS database {lvsdb}")
    cp = cps[0]

    def nm(o):
        return o.expanded_name() if o is not None else None
    pairs = [(nm(pp.first()), nm(pp.second())) for pp in xref.each_net_pair(cp)]
    sch = {s: la for la, s in pairs if s is not None}
    probs = []
    for sname, label in storage.items():
        if sname not in sch:
            probs.append(f"storage node {label}: the schematic has no net {sname}")
            continue
        la = sch[sname]
        if la is None:
            probs.append(f"storage node {label}: schematic net {sname} has no layout net")
        elif la.startswith("$"):
            probs.append(f"storage node {label}: its layout net {la} carries no {label} label")
        elif la.split(",") != [label]:
            probs.append(f"storage node {label}: its layout net is named {la}, not {label} alone")
        for la2, s2 in pairs:
            if la2 is not None and label in la2.split(",") and s2 != sname:
                probs.append(f"storage node {label}: the label {label} is on layout net {la2}, paired with "
                             f"{'no schematic net' if s2 is None else 'schematic net ' + s2}")
    return probs


def spice_devices(path):
    """(model, W um, L um) of each MOS device in a SPICE/CDL file."""
    return _devices_of_lines(Path(path).read_text().splitlines())


def _devices_of_lines(lines):
    out = []
    for line in lines:
        t = line.split()
        if not t or t[0][0] not in "MmXx":
            continue
        models = [x for x in t if x.startswith("sg13_")]
        if not models:
            continue
        params = {k.lower(): v for k, v in (x.split("=", 1) for x in t if "=" in x)}
        def um(v):
            v = v.lower().rstrip("m") if v.lower().endswith("um") else v.lower()
            scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
            if v[-1] in scale:
                return float(v[:-1]) * scale[v[-1]]
            return float(v) * 1e6
        out.append((models[0], um(params["w"]), um(params["l"])))
    return out


def run_lvs(gds, top, cdl, rundir, mode="flat", storage=None):
    """Run the kit's LVS. Returns dict(match, devices, log, lvsdb, extracted).
    storage: passed to lvsdb_mismatches (storage nodes' names)."""
    gds = require_file(Path(gds), "GDS")
    cdl = require_file(Path(cdl), "schematic netlist")
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    runner = pdk_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    require_file(runner, "kit LVS runner")
    out = rundir / "lvs.out"
    cmd = [python_exe(), str(runner), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}", f"--topcell={top}",
           f"--run_dir={rundir.resolve()}", f"--run_mode={mode}"]
    p = run(cmd, cwd=rundir, log=out, tool="klayout-lvs")
    text = out.read_text(errors="replace") if out.is_file() else ""
    logs = [x for x in rundir.glob("*.log") if not x.name.startswith("lvs_run")]
    for lg in logs:
        text += lg.read_text(errors="replace")
    has_match = log_verdict(text, f"{top} (exit {p.returncode}, see {out})")
    dbs = list(rundir.glob("*.lvsdb"))
    if len(dbs) != 1:
        raise GateError(f"expected one .lvsdb in {rundir}, found {len(dbs)}")
    # The log's verdict also covers the kit's strict top-port check, which the
    # lvsdb's circuit status does not: a pass needs both.
    db_ok = lvsdb_status(dbs[0], top)
    ext = list(rundir.glob("*_extracted.cir"))
    if len(ext) != 1:
        raise GateError(f"expected one *_extracted.cir in {rundir}, found {len(ext)}")
    devices = spice_devices(ext[0])
    match = has_match and db_ok
    if match and not devices:
        raise GateError(f"nothing judged: the layout of {top} extracts no device, and an empty compare matched")
    return {"match": match, "log_match": has_match, "lvsdb_match": db_ok, "devices": devices, "log": out, "lvsdb": dbs[0],
            "extracted": ext[0], "exit": p.returncode, "mismatches": lvsdb_mismatches(dbs[0], storage)}


def check_cell(cell, gds=None, cdl=None, verilog=None, rundir=None):
    """LVS of `cell` through its bench (bench_of, wrapper_netlist), and the
    names of its storage nodes (spec [storage.<cell>], storage_problems): a
    storage problem is a mismatch of the cell even when the kit's compare
    matched, named in r["mismatches"] (and r["storage"])."""
    rundir = Path(rundir) if rundir else run_dir("lvs", cell)
    rundir.mkdir(parents=True, exist_ok=True)
    top, _ = bench_of(cell)
    gds = Path(gds) if gds else ROOT / "build" / "gds" / f"{top}.gds"
    schem = rundir / f"{top}.cdl"
    wrapper_netlist(cell, cdl or ROOT / "cdl" / "apron.cdl", verilog or ROOT / "verilog" / "apron.v", schem)
    storage = storage_names(cell)
    r = run_lvs(gds, top, schem, rundir / "kit", storage=storage)
    r["schematic_devices"] = schematic_devices(schem, top)
    r["bench"] = top
    r["storage"] = [bench_names(m, cell) for m in storage_problems(r["lvsdb"], top, storage)]
    r["storage_nodes"] = sorted(storage.values())
    r["mismatches"] = [bench_names(m, cell) for m in r["mismatches"]] + r["storage"]
    if r["storage"]:
        r["match"] = False
    return r


def bench_names(text, cell):
    """A mismatch line with the bench schematic's instance names (flattened
    as <instance number>.<name>, the instance X<n> of bench_of) given as
    <cell>:<name>."""
    _, insts = bench_of(cell)

    def sub(m):
        i = int(m.group(1))
        return f"{insts[i][0]}:" if i < len(insts) else m.group(0)
    return re.sub(r"(?<![\w$.])(\d+)\.(?=\w)", sub, text)


def why_no_match(r):
    """What a non-matching result names: the cross-reference's mismatches,
    else the log's and the .lvsdb's verdicts."""
    mm = r.get("mismatches") or []
    if mm:
        return "; ".join(mm[:8]) + (f"; and {len(mm) - 8} more" if len(mm) > 8 else "")
    return (f"the cross-reference names no net, device or pin; log: "
            f"{'match' if r.get('log_match') else 'netlists do not match'}, .lvsdb circuit status: "
            f"{'match' if r.get('lvsdb_match') else 'no match'}")


def describe(devs):
    if not devs:
        return "0 devices"
    from collections import Counter
    c = Counter(f"{m} W={w:g}u L={l:g}u" for m, w, l in devs)
    return f"{len(devs)} devices (" + ", ".join(f"{n}x {k}" for k, n in sorted(c.items())) + ")"


def judge(results):
    """Verdict over [(cell, result dict | GateError)]: (ok, lines, failing
    cells); ok only if every cell ran and matched. A mismatch line names the
    cell and what differs. GateError when nothing was compared, or when any
    cell could not run or has no verdict (the message also gives the judged
    cells)."""
    if not results:
        raise GateError("nothing judged: no cell was compared")
    ok, lines, bad, cannot = True, [], [], []
    for c, r in results:
        if isinstance(r, Exception):
            cannot.append(f"{c}: {r}")
            continue
        if not isinstance(r, dict) or not isinstance(r.get("match"), bool):
            cannot.append(f"{c}: no LVS verdict")
            continue
        good = r["match"]
        ok &= good
        if not good:
            bad.append(c)
        lines.append(f"{c} (bench {r.get('bench')}): " + ("match" if good else f"NO MATCH: {why_no_match(r)}")
                     + f"; layout {describe(r.get('devices', []))}; schematic {describe(r.get('schematic_devices', []))}")
    if cannot:
        raise GateError(f"{len(cannot)} of {len(results)} cells cannot run: {'; '.join(cannot)}"
                        + (f" (judged: {'; '.join(lines)})" if lines else ""))
    return ok, lines, bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds")
    ap.add_argument("--top")
    ap.add_argument("--cdl")
    ap.add_argument("--deep", action="store_true")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args()
    if a.gds:
        if not (a.top and a.cdl):
            raise GateError("--gds needs --top and --cdl")
        r = run_lvs(a.gds, a.top, a.cdl, run_dir("lvs", a.top), "deep" if a.deep else "flat")
        return r["match"], f"{a.top}: {'match' if r['match'] else 'NO MATCH: ' + why_no_match(r)}; layout {describe(r['devices'])}"
    cells = a.cells or spec()["library"]["cells"]
    from common import jobs as common_jobs
    jobs = a.jobs or common_jobs()

    def one(c):
        try:
            return c, check_cell(c)
        except GateError as e:
            return c, e
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(one, cells))
    ok, lines, bad = judge(results)
    for l in lines:
        print("  " + l)
    return ok, f"{len(cells)} cells, {len(bad)} failing" + (": " + " | ".join(l for l in lines if "NO MATCH" in l) if bad else "")


if __name__ == "__main__":
    main_wrapper("lvs", main)
