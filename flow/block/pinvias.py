"""Router vias on cell pins in the routed block (issue "Pins a router can
land on", item 1).

Every Via1 that the router placed in the NETS section of the routed DEF is
found with its Metal1 pad (from the VIA definitions of the technology LEF
or of the DEF itself). A via whose pad touches a signal pin shape of a
placed cell (the cell LEF's PIN rectangles, placed by the component's
position and orientation) is a pin via; it is inside when its whole pad
lies within the union of that pin's shapes. The gate wants every pin via
inside: a pad that sticks out of the pin means the router had to patch
Metal1 around a landing the pin does not hold. Metal1 patches the router
adds in NETS (RECT) that touch a pin are counted as well.

Everything is in DEF database units, which must be 1000 per micron (nm).
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from common import GateError, require_file  # noqa: E402

def via_pads(text, where):
    """{via name: [(x0, y0, x1, y1) nm]} of the Metal1 rectangles of each VIA
    definition in a LEF or DEF text (LEF: `VIA name ... LAYER Metal1 ; RECT
    ... ; ... END name`; DEF: `- name + RECT Metal1 ( x y ) ( x y )`)."""
    out = {}
    for m in re.finditer(r"^\s*VIA\s+(\S+)(?:\s+DEFAULT)?\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S | re.I):
        name, body = m.group(1), m.group(2)
        rects, layer = [], None
        for line in body.splitlines():
            t = line.replace(";", " ").split()
            if not t:
                continue
            if t[0] == "LAYER":
                layer = t[1]
            elif t[0] == "RECT" and layer == "Metal1":
                try:
                    x0, y0, x1, y1 = (round(float(v) * 1000) for v in t[1:5])
                except ValueError:
                    raise GateError(f"{where}: VIA {name}: unparsable {line.strip()!r}")
                rects.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        out[name] = rects
    m = re.search(r"^\s*VIAS\s+\d+\s*;(.*?)^\s*END\s+VIAS", text, re.M | re.S)
    if m:
        for stmt in m.group(1).split(";"):
            t = stmt.split()
            if len(t) < 2 or t[0] != "-":
                continue
            rects = []
            for r in re.finditer(r"\+\s*RECT\s+(\S+)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", stmt):
                if r.group(1) == "Metal1":
                    x0, y0, x1, y1 = (int(r.group(k)) for k in range(2, 6))
                    rects.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
            out[t[1]] = rects
    return out


def route_shapes(def_text, vias, where="routed DEF"):
    """Vias and Metal1 patches of the regular NETS: ([(net, via, x, y)],
    [(net, (x0, y0, x1, y1))]) in DEF units. A token the reader does not
    know fails."""
    if not re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+1000\s*;", def_text, re.M):
        raise GateError(f"{where}: DEF units are not 1000 per micron")
    m = re.search(r"^\s*NETS\s+(\d+)\s*;(.*?)^\s*END\s+NETS", def_text, re.M | re.S)
    if not m:
        raise GateError(f"{where}: no NETS section")
    placed, patches = [], []
    nets = 0
    for stmt in m.group(2).split(";"):
        t = stmt.replace("(", " ( ").replace(")", " ) ").split()
        if not t:
            continue
        if t[0] != "-" or len(t) < 2:
            raise GateError(f"{where}: unparsable net statement {stmt.strip()[:80]!r}")
        net = t[1]
        nets += 1
        k = 2
        # connections ( inst pin ) and options up to the routing
        while k < len(t) and t[k] != "ROUTED":
            k += 1
        cur, layer = None, None
        while k < len(t):
            tok = t[k]
            if tok in ("ROUTED", "NEW"):
                if k + 1 >= len(t):
                    raise GateError(f"{where}: net {net}: {tok} without a layer")
                layer = t[k + 1]
                k += 2
                cur = None
                continue
            if tok == "(":
                j = t.index(")", k) if ")" in t[k:] else -1
                vals = t[k + 1:j] if j > k else []
                if len(vals) not in (2, 3):  # x y [extension]
                    raise GateError(f"{where}: net {net}: unparsable point at {' '.join(t[k:k + 5])!r}")
                try:
                    x = cur[0] if vals[0] == "*" else int(vals[0])
                    y = cur[1] if vals[1] == "*" else int(vals[1])
                except (TypeError, ValueError):
                    raise GateError(f"{where}: net {net}: unparsable point {' '.join(vals)}")
                cur = (x, y)
                k = j + 1
                continue
            if tok == "RECT":
                if cur is None or t[k + 1] != "(" or t[k + 6] != ")":
                    raise GateError(f"{where}: net {net}: unparsable RECT")
                dx0, dy0, dx1, dy1 = (int(v) for v in t[k + 2:k + 6])
                if layer == "Metal1":
                    patches.append((net, (cur[0] + dx0, cur[1] + dy0, cur[0] + dx1, cur[1] + dy1)))
                k += 7
                continue
            if tok in vias:
                if cur is None:
                    raise GateError(f"{where}: net {net}: via {tok} without a point")
                placed.append((net, tok, cur[0], cur[1]))
                k += 1
                continue
            if tok == "TAPER":  # the segment keeps the default width (a net with a non-default rule: CTS)
                k += 1
                continue
            if tok == "TAPERRULE":
                k += 2
                continue
            if tok == "+":  # a net option after the routing (USE, WEIGHT ...)
                break
            raise GateError(f"{where}: net {net}: unknown routing token {tok!r}")
    if nets != int(m.group(1)):
        raise GateError(f"{where}: NETS declares {m.group(1)}, found {nets}")
    return placed, patches


def place_rect(r, orient, x, y, w, h):
    """A rectangle of the cell frame (nm) placed at (x, y) nm with a DEF orientation."""
    x0, y0, x1, y1 = r
    if orient == "N":
        return (x + x0, y + y0, x + x1, y + y1)
    if orient == "FS":
        return (x + x0, y + h - y1, x + x1, y + h - y0)
    if orient == "FN":
        return (x + w - x1, y + y0, x + w - x0, y + y1)
    if orient == "S":
        return (x + w - x1, y + h - y1, x + w - x0, y + h - y0)
    raise GateError(f"orientation {orient} is not one of N, FS, FN, S")


def check(routed_def, comps, cell_lef, tech_lef):
    """dict(vias, pin_vias, inside, outside=[text], patches=[text]) of the
    routed block; comps: the DEF's placed components (block.parse_def).
    Nothing to judge (no pin via) fails as cannot run."""
    import klayout.db as kdb
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    import lefcheck
    def_text = require_file(Path(routed_def), "routed DEF").read_text(errors="replace")
    vias = via_pads(require_file(Path(tech_lef), "technology LEF").read_text(errors="replace"), "technology LEF")
    vias.update(via_pads(def_text, "routed DEF"))
    via1 = {n: r for n, r in vias.items() if n.startswith("Via1")}
    if not via1:
        raise GateError("no Via1 definition in the technology LEF")
    placed, patches = route_shapes(def_text, vias)
    macros = lefcheck.parse_lef(cell_lef)

    def box(r):
        return kdb.Box(*r)

    pins = []  # (instance, pin, Region)
    if not comps:
        raise GateError("no placed component to check")
    for inst, master, x_um, y_um, orient in comps:
        m = macros.get(master)
        if m is None:
            raise GateError(f"component {inst}: master {master} not in the cell LEF")
        w, h = m.size
        x, y = round(x_um * 1000), round(y_um * 1000)
        for pname, pin in m.pins.items():
            if pin.use in ("POWER", "GROUND"):
                continue
            reg = kdb.Region()
            for r in pin.rects:
                reg.insert(box(place_rect(r, orient, x, y, w, h)))
            pins.append((inst, pname, reg.merged()))
    out = dict(vias=sum(1 for _, v, _, _ in placed if v in via1), pin_vias=0, inside=0, outside=[], patches=[])
    for net, v, x, y in placed:
        if v not in via1:
            continue
        pad = kdb.Region()
        for r in via1[v]:
            pad.insert(box((x + r[0], y + r[1], x + r[2], y + r[3])))
        hits = [(i, p, reg) for i, p, reg in pins if not (reg & pad).is_empty()]
        if not hits:
            continue
        out["pin_vias"] += 1
        if any((pad - reg).is_empty() for _, _, reg in hits):
            out["inside"] += 1
        else:
            i, p, _ = hits[0]
            out["outside"].append(f"{net}: {v} at ({x / 1000:g}, {y / 1000:g}) um sticks out of {i}/{p}")
    for net, r in patches:
        reg = kdb.Region(box(r))
        hits = [f"{i}/{p}" for i, p, preg in pins if not (preg & reg).is_empty()]
        if hits:
            out["patches"].append(f"{net}: Metal1 patch {r} on {', '.join(hits)}")
    if out["pin_vias"] == 0:
        raise GateError("the routed DEF holds no Via1 on a cell pin: nothing to judge")
    return out
