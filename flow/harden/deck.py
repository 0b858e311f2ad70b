"""Hardening deck: the project's own layout checks of the storage cells
(spec/apron.toml [storage.*], [hardening]), in KLayout Python (klayout.db).

It reads a GDS (default build/gds/apron.gds, the library) and the
specification, and finds every node from the layout alone: Metal1 text labels
(8/25) name nets, and the nets are traced by klayout.db.LayoutToNetlist through
diffusion (Activ minus GatPoly), GatPoly, Cont, Metal1, Via1 and Metal2 (the
cells carry some nets on Metal2 trunks). Nothing is taken from the generator's
data.

Layers (GDS layer/datatype): Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0,
Metal1 text 8/25, Via1 19/0, Metal2 10/0, NWell 31/0, pSD 14/0. N+ diffusion is Activ outside pSD,
P+ diffusion is Activ inside pSD. A device is a channel (GatPoly over Activ);
it is P when its Activ polygon has pSD, N when it has none. Ring Activ: the
p+ ring layer is Activ minus GatPoly inside pSD and outside NWell; the n+ ring
layer is Activ minus GatPoly outside pSD and inside NWell (GatPoly across a
ring cuts it). The rails are the Metal1 nets labelled VSS and VDD.

Each storage cell of [storage] is checked flattened:
  * rings, for each storage pair and each kind: the devices of that kind
    whose drain/source diffusion is on a node of the pair (NMOS: p+ ring,
    PMOS: n+ ring) must lie in one hole of one ring polygon (closed ring; a
    gap opens the hole and the ring is not found). The ring's least width
    around that hole is measured by growing the hole: the band between the
    hole and the hole grown by w must be wholly ring Activ; the largest such
    w is the least width, which must be at least ring_width_um. The rail bar
    is the ring polygon under its rail's Metal1 (VSS for p+, VDD for n+);
    along each bar piece (its longer side), neighbouring contact centres are
    at most ring_contact_pitch_um apart and each end of the piece at most
    half of it from its nearest contact centre (the end distance is
    reported doubled). No device of another storage pair lies in the hole.
  * node diffusions: every N diffusion of a node of a pair lies in the hole
    of that pair's p+ ring, every P diffusion in its n+ ring.
  * sensitive pairs: the least Euclidean distance between the polygons of
    the two junctions' diffusions (node:N the node's N diffusions, node:P its
    P diffusions), computed exactly from the polygons' edges, must be at
    least min_spacing_um.
  * straight gates: every merged GatPoly polygon overlapping Activ is a
    rectangle.
A cell with no storage pairs (pairs = []) gets no ring and no containment
check (the report says so); its node labels, gates and node diffusions are
still read and reported, and its sensitive pairs, if the specification lists
any, are judged.

Which cells: every [storage.<cell>] table is a storage cell and must be in
[library].cells and in the GDS. Every cell of [library].latch_cells and
[library].flop_cells must have a [storage.<cell>] table, and every cell of the GDS whose name starts with the
library prefix and "_" must be in [library].cells (an unknown cell might store
unjudged). Any of these missing cannot run.

Cannot run (GateError, exit 2): the GDS or the specification is missing or
unreadable; the rule above is broken; a node has no label, a label is not on
Metal1, a node's labels are on two nets or two nodes are one net; a node has
no diffusion; a pair has no device of a kind; a sensitive junction has no
diffusion of its kind; a ringed cell has no VSS or VDD label; a cell has no
gate over Activ; nothing judged. A judged FAIL (exit 1) names the cell and
the ring (pair and kind, e.g. "pair X0,X1 p+ ring"), the node, the sensitive
pair ("sensitive pair X0:N X2:N") or the gate with its position.

usage: $PYTHON_EXE flow/harden/deck.py [--gds FILE] [--spec FILE] [--report FILE]
"""
import argparse
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from common import ROOT, SPEC_PATH, GateError, main_wrapper, read_layout  # noqa: E402

GDS = ROOT / "build" / "gds" / "apron.gds"
REPORT = ROOT / "reports" / "hardening.md"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1txt": (8, 25),
          "via1": (19, 0), "m2": (10, 0), "nwell": (31, 0), "psd": (14, 0)}
# The row template's supply pins (docs/template.md, "Metal1 rails and pin tracks").
RAIL = {"N": "VSS", "P": "VDD"}
RING = {"N": "p+", "P": "n+"}
DEVICE = {"N": "NMOS", "P": "PMOS"}
KINDS = ("N", "P")


# ---------------------------------------------------------------- specification

def read_spec(path=None):
    """The specification as a dict; a missing or unparsable file cannot run."""
    p = Path(path) if path else SPEC_PATH
    if not p.is_file():
        raise GateError(f"specification file missing: {p}")
    try:
        with open(p, "rb") as f:
            return tomllib.load(f)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as e:
        raise GateError(f"specification {p} cannot be read: {e}")


def _num(tab, key, where):
    v = tab.get(key) if isinstance(tab, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise GateError(f"specification: {where} {key} = {v!r} is not a positive number")
    return v


def limits(S):
    """[hardening] limits in um: width, pitch, spacing."""
    h = S.get("hardening")
    if not isinstance(h, dict):
        raise GateError("specification: no [hardening] table")
    return {"width": _num(h, "ring_width_um", "[hardening]"),
            "pitch": _num(h, "ring_contact_pitch_um", "[hardening]"),
            "spacing": _num(h, "min_spacing_um", "[hardening]")}


def _str_list(v, what):
    if not isinstance(v, list) or not all(isinstance(x, str) and x for x in v):
        raise GateError(f"specification: {what} is not a list of names: {v!r}")
    return v


def parse_junction(j, nodes, where):
    """'X0:N' -> ('X0', 'N')."""
    if not isinstance(j, str) or j.count(":") != 1:
        raise GateError(f"specification: {where}: junction {j!r} is not node:N or node:P")
    n, k = j.split(":")
    if n not in nodes or k not in KINDS:
        raise GateError(f"specification: {where}: junction {j!r} is not node:N or node:P of a node of {nodes}")
    return n, k


def storage_entries(S):
    """[(cell, {nodes, pairs, sensitive})] of the specification, in its order,
    after the consistency rule of the module docstring (the GDS part is in
    check_gds_cells)."""
    lib = S.get("library")
    if not isinstance(lib, dict):
        raise GateError("specification: no [library] table")
    cells = _str_list(lib.get("cells"), "[library] cells")
    latches = _str_list(lib.get("latch_cells", []), "[library] latch_cells")
    latches += _str_list(lib.get("flop_cells", []), "[library] flop_cells")
    if not isinstance(lib.get("prefix"), str) or not lib["prefix"]:
        raise GateError("specification: [library] prefix missing")
    st = S.get("storage")
    if not isinstance(st, dict) or not st:
        raise GateError("specification: no [storage.<cell>] table: nothing to judge")
    for c in latches:
        if c not in st:
            raise GateError(f"specification: storage cell {c} (latch_cells, flop_cells) has no [storage.{c}] table")
    out = []
    for cell, e in st.items():
        w = f"[storage.{cell}]"
        if cell not in cells:
            raise GateError(f"specification: {w}: {cell} is not in [library] cells")
        if not isinstance(e, dict):
            raise GateError(f"specification: {w} is not a table")
        nodes = _str_list(e.get("nodes"), f"{w} nodes")
        if not nodes or len(set(nodes)) != len(nodes):
            raise GateError(f"specification: {w} nodes {nodes} empty or repeated")
        if any(n in ("VDD", "VSS") for n in nodes):
            raise GateError(f"specification: {w} names a rail as a storage node")
        pairs, seen = [], set()
        for p in _list(e, "pairs", w):
            if not (isinstance(p, list) and len(p) == 2 and all(x in nodes for x in p) and p[0] != p[1]):
                raise GateError(f"specification: {w} pair {p!r} is not two nodes of {nodes}")
            for x in p:
                if x in seen:
                    raise GateError(f"specification: {w} node {x} is in two pairs")
                seen.add(x)
            pairs.append(tuple(p))
        sens = []
        for s in _list(e, "sensitive", w):
            if not (isinstance(s, list) and len(s) == 2):
                raise GateError(f"specification: {w} sensitive pair {s!r} is not two junctions")
            a, b = (parse_junction(j, nodes, w) for j in s)
            if a == b:
                raise GateError(f"specification: {w} sensitive pair {s!r} names one junction twice")
            sens.append((a, b))
        out.append((cell, {"nodes": nodes, "pairs": pairs, "sensitive": sens}))
    return out


def _list(tab, key, where):
    v = tab.get(key)
    if not isinstance(v, list):
        raise GateError(f"specification: {where} {key} is missing or not a list")
    return v


def check_gds_cells(ly, S, entries):
    """Every storage cell is in the GDS; every GDS cell with the library's
    prefix is in [library] cells."""
    lib = S["library"]
    names = {c.name for c in ly.each_cell()}
    for cell, _ in entries:
        if cell not in names:
            raise GateError(f"storage cell {cell} of the specification is not in the GDS")
    pre = lib["prefix"] + "_"
    unknown = sorted(n for n in names if n.startswith(pre) and n not in lib["cells"])
    if unknown:
        raise GateError(f"cells of the GDS missing from the specification's [library] cells "
                        f"(their storage cannot be judged): {', '.join(unknown)}")


# ---------------------------------------------------------------- geometry

def to_dbu(v_um, dbu, what):
    d = v_um / dbu
    if abs(d - round(d)) > 1e-6:
        raise GateError(f"{what} = {v_um} um is not on the database unit grid ({dbu} um)")
    return round(d)


class Fmt:
    def __init__(self, dbu):
        self.dbu = dbu

    def um(self, v):
        return f"{float(v) * self.dbu:.3f}"

    def pt(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"

    def box(self, b):
        return f"({self.um(b.left)}, {self.um(b.bottom)})-({self.um(b.right)}, {self.um(b.top)})"

    def at(self, b):
        """Centre of a box, um."""
        return self.pt(Fraction(b.left + b.right, 2), Fraction(b.bottom + b.top, 2))


def _cross(o, a, b):
    return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])


def _seg_intersect(p1, p2, q1, q2):
    def on(a, b, c):
        return min(a[0], b[0]) <= c[0] <= max(a[0], b[0]) and min(a[1], b[1]) <= c[1] <= max(a[1], b[1])
    d1, d2 = _cross(q1, q2, p1), _cross(q1, q2, p2)
    d3, d4 = _cross(p1, p2, q1), _cross(p1, p2, q2)
    if ((d1 > 0 > d2) or (d1 < 0 < d2)) and ((d3 > 0 > d4) or (d3 < 0 < d4)):
        return True
    return ((d1 == 0 and on(q1, q2, p1)) or (d2 == 0 and on(q1, q2, p2))
            or (d3 == 0 and on(p1, p2, q1)) or (d4 == 0 and on(p1, p2, q2)))


def _pt_seg2(p, a, b):
    """Squared distance from point p to segment ab (exact Fraction)."""
    dx, dy = b[0] - a[0], b[1] - a[1]
    L = dx * dx + dy * dy
    if L == 0:
        t = Fraction(0)
    else:
        t = Fraction((p[0] - a[0]) * dx + (p[1] - a[1]) * dy, L)
        t = min(max(t, Fraction(0)), Fraction(1))
    cx, cy = a[0] + t * dx, a[1] + t * dy
    return (p[0] - cx) ** 2 + (p[1] - cy) ** 2


def seg_dist2(e, f):
    p1, p2 = (e.p1.x, e.p1.y), (e.p2.x, e.p2.y)
    q1, q2 = (f.p1.x, f.p1.y), (f.p2.x, f.p2.y)
    if _seg_intersect(p1, p2, q1, q2):
        return Fraction(0)
    return min(_pt_seg2(p1, q1, q2), _pt_seg2(p2, q1, q2), _pt_seg2(q1, p1, p2), _pt_seg2(q2, p1, p2))


def least_distance2(ra, rb):
    """Exact least squared Euclidean distance (dbu^2) between the polygons of
    two regions, and the two polygons' boxes where it is taken. Overlap is 0."""
    best = None
    pa = list(ra.each_merged())
    pb = list(rb.each_merged())
    if not pa or not pb:
        raise GateError("least distance of an empty region")
    import klayout.db as kdb
    for a in pa:
        ea = list(kdb.Region(a).edges().each())
        for b in pb:
            if not (kdb.Region(a) & kdb.Region(b)).is_empty():
                d = Fraction(0)
            else:
                d = min(seg_dist2(e, f) for e in ea for f in kdb.Region(b).edges().each())
            if best is None or d < best[0]:
                best = (d, a.bbox(), b.bbox())
    return best


def band(hole, w):
    """The band between a hole and the hole grown by w (square corners)."""
    return hole.sized(w) - hole


def least_width(hole, ring, hi):
    """Largest w (dbu) such that band(hole, w) is wholly inside ring; hi is
    a width that does not fit."""
    lo = 0
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (band(hole, mid) - ring).is_empty():
            lo = mid
        else:
            hi = mid
    return lo


# ---------------------------------------------------------------- one cell

class CellLayout:
    """Flattened layers and the nets of one cell."""

    def __init__(self, ly, cell_name):
        import klayout.db as kdb
        self.kdb = kdb
        self.name = cell_name
        self.cell = ly.cell(cell_name)
        if self.cell is None:
            raise GateError(f"cell {cell_name} not in the GDS")
        self.dbu = ly.dbu
        self.f = Fmt(ly.dbu)
        it = kdb.RecursiveShapeIterator(ly, self.cell, [])
        self.l2n = kdb.LayoutToNetlist(it)
        self.R = {}
        for k, (l, d) in LAYERS.items():
            li = ly.find_layer(kdb.LayerInfo(l, d))
            if k == "m1txt":
                self.texts = kdb.Texts(self.cell.begin_shapes_rec(li)) if li is not None else kdb.Texts()
                continue
            if li is None:
                self.R[k] = kdb.Region()
                self.l2n.register(self.R[k], k)
            else:
                self.R[k] = self.l2n.make_layer(li, k)
        R = self.R
        self.sd = R["activ"] - R["poly"]
        self.l2n.register(self.sd, "sd")
        for r in (self.sd, R["poly"], R["cont"], R["m1"], R["via1"], R["m2"]):
            self.l2n.connect(r)
        self.l2n.connect(self.sd, R["cont"])
        self.l2n.connect(R["poly"], R["cont"])
        self.l2n.connect(R["cont"], R["m1"])
        self.l2n.connect(R["m1"], R["via1"])   # cells route some nets on Metal2 trunks
        self.l2n.connect(R["via1"], R["m2"])
        self.l2n.extract_netlist()
        self.activ = R["activ"].merged()
        self.psd = R["psd"].merged()
        self.nwell = R["nwell"].merged()
        activ_p = self.activ.overlapping(self.psd)
        chan = (R["activ"] & R["poly"]).merged()
        self.chan = {"P": chan.overlapping(activ_p), "N": chan.not_overlapping(activ_p)}
        self.ring_layer = {"N": ((self.sd & self.psd) - self.nwell).merged(),
                           "P": ((self.sd - self.psd) & self.nwell).merged()}
        self.labels = {}
        for t in self.texts.each():
            self.labels.setdefault(t.string, []).append(kdb.Point(t.x, t.y))

    def net_of(self, name):
        """The net under every label `name` on Metal1."""
        pts = self.labels.get(name)
        if not pts:
            raise GateError(f"{self.name}: no Metal1 text label {name} in the layout")
        nets = {}
        for p in pts:
            n = self.l2n.probe_net(self.R["m1"], p)
            if n is None:
                raise GateError(f"{self.name}: label {name} at {self.f.pt(p.x, p.y)} um is not on Metal1")
            nets[n.cluster_id] = n
        if len(nets) != 1:
            raise GateError(f"{self.name}: the labels {name} are on {len(nets)} separate Metal1 nets")
        return next(iter(nets.values()))

    def shapes(self, net, region):
        return self.l2n.shapes_of_net(net, region, True).merged()


def _positions(f, region):
    return ", ".join(f.at(p.bbox()) for p in region.each())


def analyse(ly, cell, entry, lim):
    """Judge one storage cell. Returns a result dict with `findings` (judged
    faults, each naming the cell and the ring, node, pair or gate)."""
    C = CellLayout(ly, cell)
    f = C.f
    kdb = C.kdb
    dbu = C.dbu
    W = to_dbu(lim["width"], dbu, "[hardening] ring_width_um")
    PITCH = to_dbu(lim["pitch"], dbu, "[hardening] ring_contact_pitch_um")
    SPACE = to_dbu(lim["spacing"], dbu, "[hardening] min_spacing_um")
    nodes, pairs = entry["nodes"], entry["pairs"]
    res = {"cell": cell, "nodes": nodes, "pairs": pairs, "rings": [], "diffs": [], "sensitive": [],
           "gates": {}, "findings": [], "dbu": dbu}
    find = res["findings"]

    # Nodes from their labels.
    net = {n: C.net_of(n) for n in nodes}
    by_id = {}
    for n in nodes:
        other = by_id.setdefault(net[n].cluster_id, n)
        if other != n:
            raise GateError(f"{cell}: storage nodes {other} and {n} are one net in the layout")
    for rail in ("VSS", "VDD"):
        if rail in C.labels:
            rn = C.net_of(rail)
            for n in nodes:
                if net[n].cluster_id == rn.cluster_id:
                    raise GateError(f"{cell}: storage node {n} is on the {rail} rail's net in the layout")
    sd = {}
    for n in nodes:
        s = C.shapes(net[n], C.sd)
        if s.is_empty():
            raise GateError(f"{cell}: storage node {n} has no diffusion in the layout")
        sd[n] = {"N": (s - C.psd).merged(), "P": (s & C.psd).merged()}
    # Devices (channels) of each node, by kind: a channel touching a diffusion of the node.
    dev = {n: {k: C.chan[k].interacting(sd[n]["N"] + sd[n]["P"]) for k in KINDS} for n in nodes}
    pair_of = {x: p for p in pairs for x in p}

    # Straight gates.
    gates = C.R["poly"].merged().overlapping(C.activ)
    if gates.is_empty():
        raise GateError(f"{cell}: no GatPoly crosses Activ: no device, nothing judged")
    bent = [p for p in gates.each() if not p.is_box()]
    res["gates"] = {"count": gates.count(), "bent": [p.bbox() for p in bent]}
    for p in bent:
        find.append(f"{cell}: gate at {f.box(p.bbox())} um is not a rectangle "
                    f"(merged GatPoly crossing Activ with {p.num_points()} vertices)")

    # Rings.
    holes = {}
    for k in KINDS:
        hl = []
        for poly in C.ring_layer[k].each():
            for h in range(poly.holes()):
                hp = kdb.Polygon(list(poly.each_point_hole(h)))
                hl.append((kdb.Region(hp), kdb.Region(poly), hp.area()))
        holes[k] = hl
    chosen = {}
    rails = {}
    for p in pairs:
        pname = f"{p[0]},{p[1]}"
        for k in KINDS:
            tag = f"{cell}: pair {pname} {RING[k]} ring"
            D = (dev[p[0]][k] + dev[p[1]][k]).merged()
            nd = D.count()
            if nd == 0:
                raise GateError(f"{cell}: pair {pname} has no {DEVICE[k]} device in the layout: "
                                f"nothing for its {RING[k]} ring to enclose")
            r = {"pair": pname, "kind": RING[k], "devices": nd, "closed": False, "width": None,
                 "contacts": None, "gap": None, "gap_at": "", "outside": 0, "intruders": [], "rail": RAIL[k]}
            res["rings"].append(r)
            best = None
            for hole, poly, area in holes[k]:
                inside = D.inside(hole).count()
                if inside and (best is None or (inside, -area) > (best[0], -best[3])):
                    best = (inside, hole, poly, area)
            if best is None:
                find.append(f"{tag}: no closed {RING[k]} ring around the {DEVICE[k]} of the pair: no hole of a "
                            f"{RING[k]} ring Activ holds any of its {nd} devices (at {_positions(f, D)} um)")
                continue
            inside, hole, poly, _ = best
            chosen[(p, k)] = hole
            r["closed"] = True
            out = D.not_inside(hole)
            r["outside"] = out.count()
            if out.count():
                find.append(f"{tag}: {out.count()} of the pair's {nd} {DEVICE[k]} devices lie outside the ring "
                            f"(at {_positions(f, out)} um)")
            # Least width around the hole.
            bb = poly.bbox()
            hi = max(bb.width(), bb.height()) + 1
            while (band(hole, hi) - C.ring_layer[k]).is_empty():
                hi *= 2
            w = least_width(hole, C.ring_layer[k], hi)
            r["width"] = w
            if w < W:
                miss = band(hole, W) - C.ring_layer[k]
                find.append(f"{tag}: least width {f.um(w)} um < {f.um(W)} um (ring_width_um), "
                            f"narrow at {f.box(miss.bbox())} um")
            # Rail bar and its contacts.
            if k not in rails:
                rails[k] = C.shapes(C.net_of(RAIL[k]), C.R["m1"])
            bar = (poly & rails[k]).merged()
            if bar.is_empty():
                r["contacts"] = 0
                find.append(f"{tag}: no rail bar: no part of the ring lies under the {RAIL[k]} rail's Metal1")
            else:
                ncont, worst = 0, None
                for piece in bar.each():
                    pb = piece.bbox()
                    horiz = pb.width() >= pb.height()
                    conts = C.R["cont"].merged().inside(kdb.Region(piece))
                    cs = sorted((c.bbox().left + c.bbox().right) if horiz else (c.bbox().bottom + c.bbox().top)
                                for c in conts.each())   # doubled centres
                    e0, e1 = (2 * pb.left, 2 * pb.right) if horiz else (2 * pb.bottom, 2 * pb.top)
                    axis = "x" if horiz else "y"
                    ncont += len(cs)
                    if not cs:
                        g = (Fraction(e1 - e0), f"no contact on the bar piece {f.box(pb)} um")
                    else:
                        cand = [(Fraction(cs[0] - e0), f"from the bar end at {axis} = {f.um(Fraction(e0, 2))} to "
                                 f"the contact at {axis} = {f.um(Fraction(cs[0], 2))} um, doubled")]
                        cand += [(Fraction(b - a, 2), f"between the contacts at {axis} = {f.um(Fraction(a, 2))} "
                                  f"and {f.um(Fraction(b, 2))} um") for a, b in zip(cs, cs[1:])]
                        cand.append((Fraction(e1 - cs[-1]), f"from the contact at {axis} = "
                                     f"{f.um(Fraction(cs[-1], 2))} to the bar end at {axis} = "
                                     f"{f.um(Fraction(e1, 2))} um, doubled"))
                        g = max(cand, key=lambda t: t[0])
                    if worst is None or g[0] > worst[0]:
                        worst = g
                r["contacts"], r["gap"], r["gap_at"] = ncont, worst[0], worst[1]
                if ncont == 0:
                    find.append(f"{tag}: no contact on the rail bar under {RAIL[k]}")
                elif worst[0] > PITCH:
                    find.append(f"{tag}: rail-bar contact gap {f.um(worst[0])} um > {f.um(PITCH)} um "
                                f"(ring_contact_pitch_um), {worst[1]}")
            # Devices of other storage pairs inside.
            for q in pairs:
                if q == p:
                    continue
                Q = dev[q[0]]["N"] + dev[q[0]]["P"] + dev[q[1]]["N"] + dev[q[1]]["P"]
                Q = Q.not_interacting(D)   # a device on a node of both pairs is this pair's device
                intr = Q.inside(hole)
                if intr.count():
                    qn = f"{q[0]},{q[1]}"
                    r["intruders"].append((qn, intr.count()))
                    find.append(f"{tag}: {intr.count()} devices of storage pair {qn} lie inside it "
                                f"(at {_positions(f, intr)} um)")

    # Node diffusions.
    for n in nodes:
        for k in KINDS:
            s = sd[n][k]
            if s.is_empty():
                continue
            d = {"node": n, "kind": k, "count": s.count(), "pair": None, "inside": None,
                 "where": "; ".join(f.box(x.bbox()) for x in s.each())}
            res["diffs"].append(d)
            if n not in pair_of:
                continue
            p = pair_of[n]
            d["pair"] = f"{p[0]},{p[1]}"
            hole = chosen.get((p, k))
            outside = s if hole is None else s.not_inside(hole)
            d["inside"] = s.count() - outside.count()
            if outside.count():
                why = "the ring is not closed" if hole is None else "outside the ring"
                find.append(f"{cell}: node {n}: {outside.count()} of its {s.count()} {k} diffusions lie outside "
                            f"the pair {d['pair']} {RING[k]} ring ({why}; at {_positions(f, outside)} um)")

    # Sensitive pairs.
    for (a, ka), (b, kb) in entry["sensitive"]:
        name = f"{a}:{ka} {b}:{kb}"
        ra, rb = sd[a][ka], sd[b][kb]
        for x, kx, rx in ((a, ka, ra), (b, kb, rb)):
            if rx.is_empty():
                raise GateError(f"{cell}: sensitive pair {name}: node {x} has no {kx} diffusion in the layout")
        d2, ba, bb = least_distance2(ra, rb)
        ok = d2 >= SPACE * SPACE
        dist = float(d2) ** 0.5
        res["sensitive"].append({"name": name, "dist2": d2, "dist": dist, "ok": ok})
        if not ok:
            find.append(f"{cell}: sensitive pair {name}: least spacing {f.um(dist)} um < {f.um(SPACE)} um "
                        f"(min_spacing_um), between the diffusions at {f.box(ba)} and {f.box(bb)} um")
    return res


# ---------------------------------------------------------------- the deck

def check(gds=None, spec_path=None):
    """Judge every storage cell. Returns (results, findings); GateError when
    it cannot run."""
    S = read_spec(spec_path)
    lim = limits(S)
    entries = storage_entries(S)
    ly = read_layout(gds or GDS)
    check_gds_cells(ly, S, entries)
    results = [analyse(ly, cell, e, lim) for cell, e in entries]
    if not results:
        raise GateError("nothing judged: no storage cell")
    findings = [x for r in results for x in r["findings"]]
    return results, findings, lim


def _rel(p):
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def command(gds=None, spec_path=None, report=None):
    c = ["$PYTHON_EXE", "flow/harden/deck.py"]
    if gds and Path(gds).resolve() != GDS:
        c += ["--gds", _rel(gds)]
    if spec_path and Path(spec_path).resolve() != SPEC_PATH:
        c += ["--spec", _rel(spec_path)]
    if report:
        c += ["--report", _rel(report)]
    return " ".join(c)


def report_text(results, lim, gds=None, spec_path=None, report=None):
    L = ["# Hardening deck: guard rings, node diffusions, sensitive spacing, straight gates", "",
         f"Made by `{command(gds, spec_path, report)}` from {_rel(gds or GDS)} and "
         f"{_rel(spec_path or SPEC_PATH)}; nodes are found from the layout's Metal1 labels and its "
         f"connectivity (diffusion, GatPoly, Cont, Metal1, Via1, Metal2), never from the generator's data.",
         f"Limits ([hardening]): ring width at least {lim['width']:g} um, rail-bar contact gap at most "
         f"{lim['pitch']:g} um (an end of the bar to its nearest contact counts doubled), "
         f"sensitive spacing at least {lim['spacing']:g} um.", ""]
    for r in results:
        f = Fmt(r["dbu"])
        L += [f"## {r['cell']}", "", f"Storage nodes: {', '.join(r['nodes'])}. "
              + (f"Storage pairs: {'; '.join(','.join(p) for p in r['pairs'])}." if r["pairs"]
                 else "No storage pair (pairs = []): no ring is required and none is judged; "
                      "the nodes' diffusions are reported."), ""]
        if r["pairs"]:
            L += ["| pair | ring | devices | closed | least width um | rail | contacts on rail bar | "
                  "widest contact gap um | devices outside | other pairs' devices inside | verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
            for g in r["rings"]:
                bad = [x for x in r["findings"] if x.startswith(f"{r['cell']}: pair {g['pair']} {g['kind']} ring")]
                L.append(f"| {g['pair']} | {g['kind']} | {g['devices']} | {'yes' if g['closed'] else 'no'} | "
                         f"{f.um(g['width']) if g['width'] is not None else '-'} | {g['rail']} | "
                         f"{g['contacts'] if g['contacts'] is not None else '-'} | "
                         f"{f.um(g['gap']) + ' (' + g['gap_at'] + ')' if g['gap'] is not None else '-'} | "
                         f"{g['outside']} | "
                         f"{', '.join(f'{q}: {n}' for q, n in g['intruders']) or 'none'} | "
                         f"{'FAIL' if bad else 'pass'} |")
            L.append("")
        L += ["| node | kind | diffusions | where (um) | ring | inside the ring | verdict |",
              "|---|---|---|---|---|---|---|"]
        for d in r["diffs"]:
            if d["pair"] is None:
                L.append(f"| {d['node']} | {d['kind']} | {d['count']} | {d['where']} | none required | - | reported |")
            else:
                L.append(f"| {d['node']} | {d['kind']} | {d['count']} | {d['where']} | {d['pair']} {RING[d['kind']]} | "
                         f"{d['inside']} | {'pass' if d['inside'] == d['count'] else 'FAIL'} |")
        L.append("")
        if r["sensitive"]:
            L += ["| sensitive pair | least spacing um | min um | verdict |", "|---|---|---|---|"]
            for s in r["sensitive"]:
                L.append(f"| {s['name']} | {f.um(s['dist'])} | {lim['spacing']:g} | "
                         f"{'pass' if s['ok'] else 'FAIL'} |")
        else:
            L.append("No sensitive pair in the specification.")
        L.append("")
        g = r["gates"]
        L.append(f"Gates: {g['count']} merged GatPoly shapes cross Activ, {len(g['bent'])} not a rectangle"
                 + (": " + "; ".join(f.box(b) for b in g["bent"]) if g["bent"] else "") + ".")
        L.append("")
        L.append(f"Findings: {len(r['findings'])}.")
        L += [f"- {x}" for x in r["findings"]]
        L.append("")
    return "\n".join(L)


def judge(gds=None, spec_path=None):
    """The verdict: (ok, detail, results, lim). detail names every finding;
    GateError when the deck cannot run."""
    results, findings, lim = check(gds, spec_path)
    nr = sum(len(r["rings"]) for r in results)
    ns = sum(len(r["sensitive"]) for r in results)
    ng = sum(r["gates"]["count"] for r in results)
    summary = f"{len(results)} storage cells, {nr} rings, {ns} sensitive pairs, {ng} gates"
    if findings:
        return False, f"{summary}; {len(findings)} findings: " + "; ".join(findings), results, lim
    return True, summary, results, lim


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", default=None)
    ap.add_argument("--spec", default=None)
    ap.add_argument("--report", default=None)
    a = ap.parse_args(argv)
    ok, detail, results, lim = judge(a.gds, a.spec)
    if a.report:
        Path(a.report).write_text(report_text(results, lim, a.gds, a.spec, a.report))
    for r in results:
        for x in r["findings"]:
            print("  " + x)
    return ok, detail


if __name__ == "__main__":
    main_wrapper("harden", main)
