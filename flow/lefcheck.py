"""LEF gate.

1. The LEF is read by this file's own strict parser (not by lef21): every
   statement lef21 writes for this library is understood (VERSION,
   BUSBITCHARS, DIVIDERCHAR, UNITS / DATABASE MICRONS, SITE with CLASS,
   SYMMETRY and SIZE, MACRO with CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY,
   SITE, PIN (DIRECTION, USE, SHAPE, PORT with LAYER and RECT), OBS (LAYER,
   RECT), END LIBRARY); any other statement, a malformed one, a repeated
   one, a coordinate off the 1 nm grid or a missing END LIBRARY fails as
   "cannot run" with file:line.
2. The LEF against the specification (spec/apron.toml [library]), the
   Verilog models (verilog/apron.v) and the schematics (cdl/apron.cdl):
   the LEF macros, the specification's cells and the library GDS's cells
   are the same set; one SITE, the specification's, CLASS CORE, SYMMETRY Y,
   SIZE site width BY row height; every macro has ORIGIN 0 0, FOREIGN
   <its name> 0 0, SYMMETRY X Y, SITE the specification's site, a SIZE of
   whole sites by the row height, CLASS CORE (logic, tie, latch and flip-flop cells),
   CORE WELLTAP (the tap cell) or CORE SPACER (fill cells); VDD is DIRECTION INOUT, USE
   POWER, SHAPE ABUTMENT and VSS DIRECTION INOUT, USE GROUND, SHAPE
   ABUTMENT; every other pin is a port of the cell's Verilog model, USE
   SIGNAL, with the model's direction; each .SUBCKT line of the CDL lists
   the Verilog ports in order, then the USE POWER pin, then the USE GROUND
   pin, and its *.PININFO gives I, O, B as the LEF directions INPUT,
   OUTPUT, INOUT.
3. Every LEF pin lies on its GDS pin shapes: for each macro, the set of
   Metal1 RECTs of each PIN equals the set of Metal1.pin shapes (8/2) that
   carry that pin's Metal1.text label (8/25) in the cell's GDS, to the nm;
   every Metal1 drawing shape that is not a pin shape appears in OBS; the
   macro SIZE equals the cell's prBoundary. A Metal1.text label naming one
   of the cell's storage nodes (spec [storage.<cell>] nodes) names a net,
   not a pin, and must lie on a Metal1 drawing shape. OBS is on Metal1 in
   every cell; a latch or flip-flop cell's OBS may also hold Metal2 and Via1, and then
   its Metal2 (10/0) and Via1 (19/0) OBS RECTs equal the cell's GDS shapes
   on those layers.
4. Via1 landings of every signal pin, from the LEF and from the GDS, in
   orientations N, FS, FN, S (flow/pins.py).
5. OpenROAD reads the kit's technology LEF and then this LEF with no
   warning or error, and holds as many masters as the specification has
   cells.
6. lef21 reads the LEF back (`apron lefread`).

usage: lefcheck.py [--lef FILE] [--gds FILE] [--verilog FILE] [--cdl FILE]
                   [--pins-report FILE]
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, GateError, flow_home, main_wrapper, require_file, require_tool, run, run_dir, spec  # noqa: E402

NM = 1000
VERILOG = ROOT / "verilog" / "apron.v"
CDL = ROOT / "cdl" / "apron.cdl"
LEF = ROOT / "lef" / "apron.lef"
GDS = ROOT / "build" / "gds" / "apron.gds"

# Keyword values of the LEF language (LEF/DEF Language Reference, LEF
# Syntax: Macro, Pin, Site). A value from these lists is understood and then
# judged against the specification; any other word fails as "cannot run".
MACRO_CLASSES = {
    "COVER": {"BUMP"}, "RING": set(), "BLOCK": {"BLACKBOX", "SOFT"},
    "PAD": {"INPUT", "OUTPUT", "INOUT", "POWER", "SPACER", "AREAIO"},
    "CORE": {"FEEDTHRU", "TIEHIGH", "TIELOW", "SPACER", "ANTENNACELL", "WELLTAP"},
    "ENDCAP": {"PRE", "POST", "TOPLEFT", "TOPRIGHT", "BOTTOMLEFT", "BOTTOMRIGHT"},
}
SITE_CLASSES = {"PAD", "CORE"}
SYMMETRIES = {"X", "Y", "R90"}
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}
SHAPES = {"ABUTMENT", "RING", "FEEDTHRU"}
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}


# ---- typed structure --------------------------------------------------------------

@dataclass
class Pin:
    name: str
    line: int
    direction: str = None      # "INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU"
    use: str = None
    shape: str = None
    shapes: list = field(default_factory=list)   # [(layer, (x0, y0, x1, y1) nm, line)]
    n_ports: int = 0

    @property
    def rects(self):
        return {r for _, r, _ in self.shapes}


@dataclass
class Macro:
    name: str
    line: int
    cls: tuple = None          # ("CORE",) or ("CORE", "WELLTAP"), ...
    foreign: tuple = None      # (name, x nm, y nm, orient or None)
    origin: tuple = None       # (x nm, y nm)
    size: tuple = None         # (w nm, h nm)
    symmetry: tuple = None     # ("X", "Y")
    site: str = None
    pins: dict = field(default_factory=dict)     # {name: Pin}, in file order
    obs_shapes: list = field(default_factory=list)  # [(layer, rect, line)]

    @property
    def obs(self):
        """OBS rects on Metal1 (the layer the GDS comparison reads)."""
        return self.obs_on("Metal1")

    def obs_on(self, layer):
        return {r for l, r, _ in self.obs_shapes if l == layer}


@dataclass
class Site:
    name: str
    line: int
    cls: str = None
    symmetry: tuple = None
    size: tuple = None


@dataclass
class Lef:
    path: Path
    version: str = None
    busbitchars: str = None
    dividerchar: str = None
    dbu: int = None            # UNITS DATABASE MICRONS
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)


# ---- strict parser ----------------------------------------------------------------

class _Reader:
    """Tokens of a LEF file with their line numbers; every error names file:line
    and the block it is in."""

    def __init__(self, path, text):
        self.path = path
        self.toks = []
        for n, raw in enumerate(text.splitlines(), 1):
            for m in re.finditer(r'"[^"]*"|\S+', raw):
                t = m.group(0)
                if t.startswith("#"):
                    break
                self.toks.append((t, n))
        self.i = 0
        self.ctx = []

    def fail(self, msg, line=None):
        if line is None:
            line = self.toks[min(self.i, len(self.toks) - 1)][1] if self.toks else 0
        where = f" (in {' '.join(self.ctx)})" if self.ctx else ""
        raise GateError(f"{self.path}:{line}: {msg}{where}")

    def peek(self):
        return self.toks[self.i][0] if self.i < len(self.toks) else None

    def line(self):
        return self.toks[self.i][1] if self.i < len(self.toks) else (self.toks[-1][1] if self.toks else 0)

    def take(self, what="a word"):
        if self.i >= len(self.toks):
            self.fail(f"file ends where {what} is expected")
        t = self.toks[self.i][0]
        self.i += 1
        return t

    def expect(self, word):
        ln = self.line()
        t = self.take(repr(word))
        if t != word:
            self.fail(f"{word!r} expected, found {t!r}", ln)

    def semi(self, stmt, ln):
        t = self.take("';'")
        if t != ";":
            self.fail(f"{stmt}: ';' expected, found {t!r}", ln)

    def name(self, what):
        ln = self.line()
        t = self.take(what)
        if t == ";" or t.startswith('"'):
            self.fail(f"{what} expected, found {t!r}", ln)
        return t

    def number(self, stmt, ln):
        t = self.take(f"a number in {stmt}")
        try:
            d = Decimal(t)
        except InvalidOperation:
            self.fail(f"{stmt}: {t!r} is not a number", ln)
        if not d.is_finite():
            self.fail(f"{stmt}: {t!r} is not a number", ln)
        return d

    def coord(self, stmt, ln):
        d = self.number(stmt, ln) * NM
        if d != d.to_integral_value():
            self.fail(f"{stmt}: {d / NM} um is off the 1 nm grid", ln)
        return int(d)

    def words_to_semi(self, stmt, ln):
        out = []
        while True:
            t = self.take(f"';' closing {stmt}")
            if t == ";":
                return out
            out.append(t)


def read_lef(path):
    """The whole LEF as a Lef; any statement outside the understood set, a
    malformed or repeated statement fails (GateError, file:line)."""
    p = require_file(Path(path), "LEF")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise GateError(f"LEF {p} cannot be read: {e}")
    r = _Reader(p, text)
    lef = Lef(path=p)
    seen = set()

    def once(key, stmt, ln):
        if key in seen:
            r.fail(f"{stmt} given twice", ln)
        seen.add(key)

    while True:
        ln = r.line()
        k = r.take("a statement or END LIBRARY")
        if k == "VERSION":
            once("VERSION", k, ln)
            lef.version = str(r.number(k, ln))
            r.semi(k, ln)
        elif k in ("BUSBITCHARS", "DIVIDERCHAR"):
            once(k, k, ln)
            v = r.take(f"a quoted string in {k}")
            if not (len(v) >= 2 and v[0] == v[-1] == '"'):
                r.fail(f"{k}: quoted string expected, found {v!r}", ln)
            if k == "BUSBITCHARS":
                lef.busbitchars = v[1:-1]
            else:
                lef.dividerchar = v[1:-1]
            r.semi(k, ln)
        elif k == "UNITS":
            once("UNITS", k, ln)
            r.ctx.append("UNITS")
            while True:
                ln2 = r.line()
                u = r.take("DATABASE or END UNITS")
                if u == "END":
                    r.expect("UNITS")
                    break
                if u != "DATABASE":
                    r.fail(f"unknown statement {u!r}", ln2)
                r.expect("MICRONS")
                if lef.dbu is not None:
                    r.fail("DATABASE MICRONS given twice", ln2)
                v = r.number("DATABASE MICRONS", ln2)
                if v != v.to_integral_value() or v <= 0:
                    r.fail(f"DATABASE MICRONS {v} is not a positive whole number", ln2)
                lef.dbu = int(v)
                r.semi("DATABASE MICRONS", ln2)
            r.ctx.pop()
        elif k == "SITE":
            s = _site(r, ln)
            if s.name in lef.sites:
                r.fail(f"SITE {s.name} defined twice", ln)
            lef.sites[s.name] = s
        elif k == "MACRO":
            m = _macro(r, ln)
            if m.name in lef.macros:
                r.fail(f"MACRO {m.name} defined twice", ln)
            lef.macros[m.name] = m
        elif k == "END":
            r.expect("LIBRARY")
            break
        else:
            r.fail(f"unknown statement {k!r}", ln)
    if r.peek() is not None:
        r.fail(f"text after END LIBRARY: {r.peek()!r}", r.line())
    return lef


def _named_block(r, kind, name):
    """Yield (line, keyword) of each statement of a named block (SITE, MACRO,
    PIN) up to the `END name` that must close it; the block names the
    context of every failure inside it."""
    r.ctx.append(f"{kind} {name}")
    while True:
        ln = r.line()
        k = r.take(f"a statement or END {name}")
        if k == "END":
            e = r.take(f"END {name}")
            if e != name:
                r.fail(f"END {e} closes {kind} {name}", ln)
            break
        yield ln, k
    r.ctx.pop()


def _once(r, seen, k, ln):
    """A statement that a block may hold once."""
    if k in seen:
        r.fail(f"{k} given twice", ln)
    seen.add(k)


def _site(r, ln0):
    s = Site(name=r.name("site name"), line=ln0)
    seen = set()
    for ln, k in _named_block(r, "SITE", s.name):
        _once(r, seen, k, ln)
        if k == "CLASS":
            v = r.words_to_semi(k, ln)
            if len(v) != 1 or v[0] not in SITE_CLASSES:
                r.fail(f"CLASS {' '.join(v)}: not a site class", ln)
            s.cls = v[0]
        elif k == "SYMMETRY":
            s.symmetry = _symmetry(r, ln)
        elif k == "SIZE":
            s.size = _size(r, ln)
        else:
            r.fail(f"unknown statement {k!r}", ln)
    return s


def _symmetry(r, ln):
    v = r.words_to_semi("SYMMETRY", ln)
    if not v or any(x not in SYMMETRIES for x in v) or len(set(v)) != len(v):
        r.fail(f"SYMMETRY {' '.join(v)}: not X, Y, R90 each at most once", ln)
    return tuple(v)


def _size(r, ln):
    w = r.coord("SIZE", ln)
    r.expect("BY")
    h = r.coord("SIZE", ln)
    r.semi("SIZE", ln)
    return (w, h)


def _macro(r, ln0):
    m = Macro(name=r.name("macro name"), line=ln0)
    seen = set()
    for ln, k in _named_block(r, "MACRO", m.name):
        if k == "PIN":
            pin = _pin(r, ln)
            if pin.name in m.pins:
                r.fail(f"PIN {pin.name} defined twice", ln)
            m.pins[pin.name] = pin
            continue
        _once(r, seen, k, ln)
        if k == "OBS":
            r.ctx.append("OBS")
            m.obs_shapes = _geometry(r, ln)
            r.ctx.pop()
            continue
        if k == "CLASS":
            v = r.words_to_semi(k, ln)
            if not v or v[0] not in MACRO_CLASSES or len(v) > 2 or (len(v) == 2 and v[1] not in MACRO_CLASSES[v[0]]):
                r.fail(f"CLASS {' '.join(v)}: not a macro class", ln)
            m.cls = tuple(v)
        elif k == "FOREIGN":
            name = r.name("FOREIGN cell name")
            x = y = orient = None
            if r.peek() != ";":
                x = r.coord("FOREIGN", ln)
                y = r.coord("FOREIGN", ln)
                if r.peek() != ";":
                    orient = r.take("FOREIGN orientation")
                    if orient not in ORIENTS:
                        r.fail(f"FOREIGN: {orient!r} is not an orientation", ln)
            r.semi(k, ln)
            m.foreign = (name, x, y, orient)
        elif k == "ORIGIN":
            m.origin = (r.coord(k, ln), r.coord(k, ln))
            r.semi(k, ln)
        elif k == "SIZE":
            m.size = _size(r, ln)
        elif k == "SYMMETRY":
            m.symmetry = _symmetry(r, ln)
        elif k == "SITE":
            m.site = r.name("SITE name")
            r.semi(k, ln)
        else:
            r.fail(f"unknown statement {k!r}", ln)
    return m


def _pin(r, ln0):
    p = Pin(name=r.name("pin name"), line=ln0)
    seen = set()
    for ln, k in _named_block(r, "PIN", p.name):
        if k == "PORT":
            r.ctx.append("PORT")
            p.shapes += _geometry(r, ln)
            p.n_ports += 1
            r.ctx.pop()
            continue
        _once(r, seen, k, ln)
        v = r.words_to_semi(k, ln)
        if k == "DIRECTION":
            if not (len(v) == 1 and v[0] in DIRECTIONS or v == ["OUTPUT", "TRISTATE"]):
                r.fail(f"DIRECTION {' '.join(v)}: not a pin direction", ln)
            p.direction = " ".join(v)
        elif k == "USE":
            if len(v) != 1 or v[0] not in USES:
                r.fail(f"USE {' '.join(v)}: not a pin use", ln)
            p.use = v[0]
        elif k == "SHAPE":
            if len(v) != 1 or v[0] not in SHAPES:
                r.fail(f"SHAPE {' '.join(v)}: not a pin shape", ln)
            p.shape = v[0]
        else:
            r.fail(f"unknown statement {k!r}", ln)
    return p


def _geometry(r, ln0):
    """LAYER / RECT statements up to a bare END (a PORT or OBS block)."""
    shapes = []
    layer = None
    while True:
        ln = r.line()
        k = r.take("LAYER, RECT or END")
        if k == "END":
            break
        if k == "LAYER":
            layer = r.name("layer name")
            r.semi("LAYER", ln)
        elif k == "RECT":
            if layer is None:
                r.fail("RECT before any LAYER", ln)
            x0, y0, x1, y1 = (r.coord("RECT", ln) for _ in range(4))
            r.semi("RECT", ln)
            if x0 == x1 or y0 == y1:
                r.fail("RECT has no area", ln)
            shapes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), ln))
        else:
            r.fail(f"unknown statement {k!r}", ln)
    return shapes


def parse_lef(path):
    """{macro name: Macro} of a LEF file (strict: see read_lef)."""
    macros = read_lef(path).macros
    return macros


# ---- GDS --------------------------------------------------------------------------

def storage_nodes(spec_path=None):
    """{cell: set of storage node names} of spec [storage.<cell>] nodes."""
    st = spec(spec_path).get("storage", {})
    return {c: set(v.get("nodes", [])) for c, v in st.items()}


def gds_views(path, info=None, nodes=None):
    """{cell: {"box": (w, h), "bbox": (x0, y0, x1, y1), "pins": {label: set(rect)},
    "m1": set(rect), "pin_rects": set(rect), "m2": set(rect), "v1": set(rect),
    "nodes": {label: (x, y)}}} from a GDS; when `info` is a dict, the
    layout's database unit goes into info["dbu_nm"]. nodes: {cell: names}
    of the storage nodes (default: the specification's [storage.*]): a
    Metal1.text label of such a name in that cell names a storage node, not
    a pin, and must lie on a Metal1 drawing shape; any other label must lie
    on a Metal1.pin shape."""
    from common import read_layout
    nodes = storage_nodes() if nodes is None else nodes
    ly = read_layout(path)
    dbu_nm = round(ly.dbu * 1000, 6)
    L = lambda l, d: ly.layer(l, d)  # noqa: E731
    m1, m1pin, m1txt, bnd = L(8, 0), L(8, 2), L(8, 25), L(189, 0)
    m2, v1 = L(10, 0), L(19, 0)
    out = {}
    cells = list(ly.each_cell())
    if not cells:
        raise GateError(f"GDS {path} holds no cell")
    for c in cells:
        def rects(layer):
            s = set()
            for sh in c.shapes(layer).each():
                if not sh.is_box() and not (sh.is_polygon() and sh.polygon.is_box()):
                    raise GateError(f"{c.name}: non-rectangular shape on layer {ly.get_info(layer)}")
                b = sh.bbox()
                s.add((round(b.left * dbu_nm), round(b.bottom * dbu_nm), round(b.right * dbu_nm), round(b.top * dbu_nm)))
            return s
        pins, node_labels = {}, {}
        pin_rects = rects(m1pin)
        m1_rects = rects(m1)
        for sh in c.shapes(m1txt).each():
            if not sh.is_text():
                continue
            x, y = sh.text.x * dbu_nm, sh.text.y * dbu_nm
            if sh.text.string in nodes.get(c.name, ()):
                if not any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in m1_rects):
                    raise GateError(f"{c.name}: storage node label {sh.text.string} lies on no Metal1 shape")
                node_labels[sh.text.string] = (round(x), round(y))
                continue
            on = {r for r in pin_rects if r[0] <= x <= r[2] and r[1] <= y <= r[3]}
            if not on:
                raise GateError(f"{c.name}: label {sh.text.string} lies on no pin shape")
            # every pin shape touching the labelled shape belongs to the same net
            pins.setdefault(sh.text.string, set()).update(on)
        # pin shapes of one net that touch each other
        changed = True
        while changed:
            changed = False
            for name, s in pins.items():
                more = {r for r in pin_rects if r not in s and any(r[0] <= q[2] and q[0] <= r[2] and r[1] <= q[3] and q[1] <= r[3] for q in s)}
                if more:
                    s.update(more)
                    changed = True
        b = rects(bnd)
        box = bbox = None
        if len(b) > 1:
            raise GateError(f"{c.name}: {len(b)} prBoundary shapes, one expected")
        if b:
            (x0, y0, x1, y1), = b
            box, bbox = (x1 - x0, y1 - y0), (x0, y0, x1, y1)
        out[c.name] = {"box": box, "bbox": bbox, "pins": pins, "m1": m1_rects, "pin_rects": pin_rects,
                       "m2": rects(m2), "v1": rects(v1), "nodes": node_labels}
    if info is not None:
        info["dbu_nm"] = dbu_nm
    return out


# ---- CDL --------------------------------------------------------------------------

def read_cdl(path):
    """{cell: {"ports": [...], "line": n, "pininfo": {pin: I|O|B}, "pininfo_line": n}}
    of the .SUBCKT blocks of a CDL file. A .SUBCKT without name, a nested or
    unclosed .SUBCKT, a repeated cell or a *.PININFO entry that is not
    pin:I|O|B fails (GateError, file:line)."""
    p = require_file(Path(path), "CDL")
    lines = p.read_text().splitlines()
    out = {}
    cur = None
    k = 0
    while k < len(lines):
        t = lines[k].split()
        n = k + 1
        head = t[0].upper() if t else ""
        if head == ".SUBCKT":
            if cur is not None:
                raise GateError(f"{p}:{n}: .SUBCKT inside .SUBCKT {cur}")
            if len(t) < 2:
                raise GateError(f"{p}:{n}: .SUBCKT without a name")
            ports = t[2:]
            while k + 1 < len(lines) and lines[k + 1].startswith("+"):
                k += 1
                ports += lines[k][1:].split()
            cur = t[1]
            if cur in out:
                raise GateError(f"{p}:{n}: .SUBCKT {cur} defined twice")
            out[cur] = {"ports": [x for x in ports if "=" not in x], "line": n, "pininfo": None, "pininfo_line": None}
        elif head == "*.PININFO":
            if cur is None:
                raise GateError(f"{p}:{n}: *.PININFO outside a .SUBCKT")
            info = out[cur]["pininfo"] if out[cur]["pininfo"] is not None else {}
            for x in t[1:]:
                m = re.fullmatch(r"([^:\s]+):([IOBiob])", x)
                if not m:
                    raise GateError(f"{p}:{n}: *.PININFO entry {x!r} is not pin:I|O|B")
                if m.group(1) in info:
                    raise GateError(f"{p}:{n}: *.PININFO gives {m.group(1)} twice")
                info[m.group(1)] = m.group(2).upper()
            out[cur]["pininfo"] = info
            out[cur]["pininfo_line"] = out[cur]["pininfo_line"] or n
        elif head == ".ENDS":
            if cur is None:
                raise GateError(f"{p}:{n}: .ENDS without .SUBCKT")
            cur = None
        k += 1
    if cur is not None:
        raise GateError(f"{p}: .SUBCKT {cur} has no .ENDS")
    if not out:
        raise GateError(f"{p}: no .SUBCKT")
    return out


# ---- checks -----------------------------------------------------------------------

def _um(nm):
    return f"{nm / NM:g}"


def _r(rect):
    return "(" + " ".join(_um(v) for v in rect) + ")"


def cell_roles(spec_dict):
    """{cell: "logic" | "tie" | "latch" | "flop" | "tap" | "fill"} from the
    specification (logic_cells, tie_cells, latch_cells, flop_cells,
    tap_cell, fill_cells); a cell with no role, or with two, cannot be
    judged."""
    lib = spec_dict["library"]
    lists = (("logic", list(lib["logic_cells"])), ("tie", list(lib.get("tie_cells", []))),
             ("latch", list(lib.get("latch_cells", []))), ("flop", list(lib.get("flop_cells", []))),
             ("tap", [lib["tap_cell"]]),
             ("fill", list(lib["fill_cells"])))
    roles = {}
    for c in lib["cells"]:
        rs = [r for r, cs in lists if c in cs]
        if len(rs) != 1:
            raise GateError(f"specification: cell {c} has {'no role' if not rs else 'roles ' + ', '.join(rs)} "
                            "among logic_cells, tie_cells, latch_cells, flop_cells, tap_cell and fill_cells")
        roles[c] = rs[0]
    for _, cs in lists:
        for c in cs:
            if c not in roles:
                raise GateError(f"specification: {c} has a role but is not in [library] cells")
    return roles


# CLASS of each role. Tie, latch and flip-flop cells are CLASS CORE, as the
# kit's sg13g2_tiehi, sg13g2_tielo, sg13g2_dlhq_1 and sg13g2_dfrbpq_1 are; their signal pins are
# judged like a logic cell's (DIRECTION from the Verilog model and the CDL).
EXPECTED_CLASS = {"logic": ("CORE",), "tie": ("CORE",), "latch": ("CORE",), "flop": ("CORE",), "tap": ("CORE", "WELLTAP"),
                  "fill": ("CORE", "SPACER")}
# OBS layers of each role. Pins are on Metal1 in every cell. The latch and flip-flop cells
# also carry Metal2 trunks with their Via1 cuts (nets that cross a
# full-height strap); the LEF must hold every one of those shapes in OBS, so
# that the router sees them.
OBS_LAYERS = {"logic": ("Metal1",), "tie": ("Metal1",), "latch": ("Metal1", "Via1", "Metal2"), "flop": ("Metal1", "Via1", "Metal2"),
              "tap": ("Metal1",), "fill": ("Metal1",)}
# The GDS layer of each OBS layer besides Metal1 (whose non-pin shapes are
# compared separately): Metal2 10/0, Via1 19/0.
GDS_OBS = (("Metal2", "m2"), ("Via1", "v1"))
SUPPLY = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
V2LEF = {"input": "INPUT", "output": "OUTPUT"}
PININFO = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}


def check_views(lef, verilog=None, cdl=None, spec_path=None, gds_cells=None, gds_dbu_nm=None):
    """Problems of a parsed Lef against the specification, the Verilog
    models and the CDL (and, when given, the set of the library GDS's cells)."""
    from verilog import read_models
    S = spec(spec_path)
    lib = S["library"]
    try:
        roles = cell_roles(S)
        site_name, site_w = lib["site_name"], round(lib["site_width_um"] * NM)
        row_h = round(lib["row_height_um"] * NM)
    except KeyError as e:
        raise GateError(f"specification: [library] has no {e}")
    models = read_models(verilog or VERILOG)
    cdl_path = Path(cdl or CDL)
    subckts = read_cdl(cdl_path)
    P = []

    # library header
    if lef.dbu is None:
        P.append("LEF has no UNITS DATABASE MICRONS")
    elif gds_dbu_nm is not None and lef.dbu * gds_dbu_nm != NM:
        P.append(f"LEF UNITS DATABASE MICRONS {lef.dbu} vs the GDS's database unit {gds_dbu_nm} nm")
    for what, v in (("VERSION", lef.version), ("BUSBITCHARS", lef.busbitchars), ("DIVIDERCHAR", lef.dividerchar)):
        if v is None:
            P.append(f"LEF has no {what}")

    # the site
    if set(lef.sites) != {site_name}:
        P.append(f"LEF sites {sorted(lef.sites)} vs the specification's site ['{site_name}']")
    s = lef.sites.get(site_name)
    if s is not None:
        if s.cls != "CORE":
            P.append(f"SITE {site_name} (line {s.line}): CLASS {s.cls}, CORE required")
        if s.symmetry is None or set(s.symmetry) != {"Y"}:
            P.append(f"SITE {site_name} (line {s.line}): SYMMETRY {' '.join(s.symmetry or ()) or 'missing'}, Y required")
        if s.size != (site_w, row_h):
            got = f"{_um(s.size[0])} BY {_um(s.size[1])}" if s.size else "missing"
            P.append(f"SITE {site_name} (line {s.line}): SIZE {got} vs the specification's {_um(site_w)} BY {_um(row_h)}")

    # the three sets of cells
    spec_set, lef_set = set(lib["cells"]), set(lef.macros)
    for c in lib["cells"]:
        if c not in lef_set:
            P.append(f"{c}: in the specification's cells, not a LEF macro")
    for c in lef.macros:
        if c not in spec_set:
            P.append(f"{c}: LEF macro (line {lef.macros[c].line}) not in the specification's cells")
    if gds_cells is not None:
        for c in sorted(lef_set - set(gds_cells)):
            P.append(f"{c}: LEF macro not a cell of the library GDS")
        for c in sorted(set(gds_cells) - lef_set):
            P.append(f"{c}: cell of the library GDS not a LEF macro")
    for c in models:
        if c not in lef_set:
            P.append(f"{c}: Verilog module not a LEF macro")
    for c in subckts:
        if c not in lef_set:
            P.append(f"{c}: .SUBCKT ({cdl_path.name}:{subckts[c]['line']}) not a LEF macro")

    for name, m in lef.macros.items():
        P += _check_macro(m, roles.get(name), site_name, site_w, row_h, models.get(name), subckts.get(name), cdl_path,
                          set(lef.sites))
    return P


def _check_macro(m, role, site_name, site_w, row_h, model, sub, cdl_path, lef_sites):
    P = []
    n = m.name
    at = f"{n} (line {m.line})"
    if role is not None:
        want = EXPECTED_CLASS[role]
        if m.cls != want:
            P.append(f"{at}: CLASS {' '.join(m.cls or ()) or 'missing'}, {' '.join(want)} required for a {role} cell")
    if m.foreign != (n, 0, 0, None):
        if m.foreign is None:
            P.append(f"{at}: FOREIGN missing")
        else:
            fn, fx, fy, fo = m.foreign
            if fn != n:
                P.append(f"{at}: FOREIGN names {fn}, not the macro itself")
            if (fx, fy) != (0, 0):
                P.append(f"{at}: FOREIGN offset {'missing' if fx is None else _um(fx) + ' ' + _um(fy)}, 0 0 required")
            if fo is not None:
                P.append(f"{at}: FOREIGN orientation {fo}, none allowed")
    if m.origin != (0, 0):
        P.append(f"{at}: ORIGIN {'missing' if m.origin is None else _um(m.origin[0]) + ' ' + _um(m.origin[1])}, 0 0 required")
    if m.symmetry is None or sorted(m.symmetry) != ["X", "Y"]:
        P.append(f"{at}: SYMMETRY {' '.join(m.symmetry or ()) or 'missing'}, X Y required")
    if m.site != site_name:
        P.append(f"{at}: SITE {m.site or 'missing'}, the specification's site {site_name} required")
    if m.site is not None and m.site not in lef_sites:
        P.append(f"{at}: SITE {m.site} is not a SITE of the LEF")
    if m.size is None:
        P.append(f"{at}: SIZE missing")
    else:
        w, h = m.size
        if h != row_h:
            P.append(f"{at}: SIZE height {_um(h)}, the row height {_um(row_h)} required")
        if w <= 0 or w % site_w:
            P.append(f"{at}: SIZE width {_um(w)} is not a whole number of {_um(site_w)} sites")

    # pins
    for pn, p in m.pins.items():
        pat = f"{n}/{pn} (line {p.line})"
        if p.n_ports == 0 or not p.shapes:
            P.append(f"{pat}: no PORT shape")
        for layer, r, ln in p.shapes:
            if layer != "Metal1":
                P.append(f"{pat}: RECT {_r(r)} (line {ln}) on {layer}; cells use Metal1 only")
        if pn in SUPPLY:
            d, u = SUPPLY[pn]
            if p.direction != d:
                P.append(f"{pat}: DIRECTION {p.direction or 'missing'}, {d} required")
            if p.use != u:
                P.append(f"{pat}: USE {p.use or 'missing'}, {u} required")
            if p.shape != "ABUTMENT":
                P.append(f"{pat}: SHAPE {p.shape or 'missing'}, ABUTMENT required")
        else:
            if p.use != "SIGNAL":
                P.append(f"{pat}: USE {p.use or 'missing'}, SIGNAL required (only VDD and VSS are supply pins)")
            if p.shape is not None:
                P.append(f"{pat}: SHAPE {p.shape} on a signal pin")
    allowed = OBS_LAYERS.get(role, ("Metal1",))
    for layer, r, ln in m.obs_shapes:
        if layer not in allowed:
            P.append(f"{n}: OBS RECT {_r(r)} (line {ln}) on {layer}; "
                     + (f"a {role} cell's OBS is on {', '.join(allowed)} only" if role else "cells use Metal1 only"))
    for s in SUPPLY:
        if s not in m.pins:
            P.append(f"{at}: no PIN {s}")

    # against the Verilog model
    signal = [pn for pn in m.pins if pn not in SUPPLY]
    if model is None:
        P.append(f"{at}: no Verilog model")
    else:
        vports = model["ports"]
        vdir = {x: "input" for x in model["inputs"]}
        vdir.update({x: "output" for x in model["outputs"]})
        if set(signal) != set(vports):
            P.append(f"{at}: LEF signal pins {sorted(signal)} vs Verilog ports {sorted(vports)}")
        for pn in signal:
            if pn not in vports:
                continue
            p = m.pins[pn]
            want = V2LEF.get(vdir.get(pn))
            if want is None:
                P.append(f"{n}/{pn}: Verilog port has no input or output declaration")
            elif p.direction != want:
                P.append(f"{n}/{pn} (line {p.line}): DIRECTION {p.direction or 'missing'}, the Verilog model's {want} required")

    # against the CDL subcircuit line
    if sub is None:
        P.append(f"{at}: no .SUBCKT in {cdl_path.name}")
    elif model is not None:
        power = [pn for pn, p in m.pins.items() if p.use == "POWER"]
        ground = [pn for pn, p in m.pins.items() if p.use == "GROUND"]
        cat = f"{n}: .SUBCKT ({cdl_path.name}:{sub['line']})"
        if len(power) != 1 or len(ground) != 1:
            P.append(f"{cat}: port order cannot be formed: USE POWER pins {power}, USE GROUND pins {ground} in the LEF")
        else:
            want = list(model["ports"]) + power + ground
            if sub["ports"] != want:
                P.append(f"{cat}: ports {' '.join(sub['ports'])} vs {' '.join(want)} "
                         "(Verilog ports, then the USE POWER pin, then the USE GROUND pin)")
        info = sub["pininfo"]
        if info is None:
            P.append(f"{cat}: no *.PININFO")
        else:
            if set(info) != set(sub["ports"]):
                P.append(f"{cat}: *.PININFO pins {sorted(info)} vs ports {sorted(sub['ports'])}")
            for pn, p in m.pins.items():
                want = PININFO.get(p.direction)
                if pn in info and info[pn] != want:
                    P.append(f"{n}/{pn}: *.PININFO ({cdl_path.name}:{sub['pininfo_line']}) {pn}:{info[pn]}, "
                             f"{pn}:{want or '?'} for LEF DIRECTION {p.direction}")
    return P


def compare(lef, gds, verilog=None, cdl=None, spec_path=None):
    """Problems found in a LEF against a GDS, the specification, the Verilog
    models and the CDL (empty list = consistent). The Via1 landings are a
    separate check (pins.check)."""
    lf = read_lef(lef)
    L = lf.macros
    gmeta = {}
    G = gds_views(gds, gmeta)
    problems = []
    if not L:
        raise GateError(f"{lef}: the LEF holds no macro: nothing to judge")
    problems += check_views(lf, verilog, cdl, spec_path, gds_cells=set(G), gds_dbu_nm=gmeta["dbu_nm"])
    for m, d in L.items():
        g = G.get(m)
        if g is None:
            continue  # named by check_views
        if g["box"] != d.size:
            problems.append(f"{m}: LEF SIZE {d.size} vs prBoundary {g['box']}")
        if g["bbox"] is not None and g["bbox"][:2] != (0, 0):
            problems.append(f"{m}: prBoundary starts at {g['bbox'][:2]}, not at the cell origin")
        if set(d.pins) != set(g["pins"]):
            problems.append(f"{m}: LEF pins {sorted(d.pins)} vs GDS labels {sorted(g['pins'])}")
        for p in sorted(set(d.pins) & set(g["pins"])):
            rects = d.pins[p].rects
            if rects != g["pins"][p]:
                off = sorted(rects - g["pins"][p])
                problems.append(f"{m}/{p}: LEF rects {off} are not its GDS pin shapes {sorted(g['pins'][p])}")
            for r in rects:
                if r not in g["m1"]:
                    problems.append(f"{m}/{p}: LEF rect {r} is not a drawn Metal1 shape")
        non_pin = g["m1"] - g["pin_rects"]
        if non_pin != d.obs:
            problems.append(f"{m}: OBS {sorted(d.obs)} vs non-pin Metal1 {sorted(non_pin)}")
        for layer, key in GDS_OBS:
            lo, go = d.obs_on(layer), g[key]
            if lo != go:
                problems.append(f"{m}: OBS on {layer} {sorted(lo - go)[:4]} not in the GDS, GDS {layer} "
                                f"{sorted(go - lo)[:4]} not in the OBS")
    return problems


def openroad_reads(lef, rundir):
    require_tool("openroad")
    tech = flow_home() / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    require_file(tech, "technology LEF")
    tcl = rundir / "read.tcl"
    tcl.write_text(f"read_lef {{{tech}}}\nread_lef {{{Path(lef).resolve()}}}\n"
                   "set n 0\nforeach lib [[ord::get_db] getLibs] {incr n [llength [$lib getMasters]]}\n"
                   "puts \"APRON_MASTERS $n\"\nexit\n")
    log = rundir / "openroad.log"
    p = run(["openroad", "-no_init", "-exit", str(tcl)], cwd=rundir, log=log)
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines() if re.search(r"\[(WARNING|ERROR)", l)]
    m = re.search(r"APRON_MASTERS (\d+)", text)
    if p.returncode != 0 or not m:
        raise GateError(f"OpenROAD did not read the LEF (exit {p.returncode}, see {log})")
    return int(m.group(1)), bad


def lef21_reads(lef, rundir):
    exe = ROOT / "target" / "release" / "apron"
    require_file(exe, "apron binary")
    p = run([str(exe), "lefread", str(lef)], cwd=rundir)
    return p.returncode == 0, (p.stdout + p.stderr).strip()


def main():
    import pins
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", default=str(LEF))
    ap.add_argument("--gds", default=str(GDS))
    ap.add_argument("--verilog", default=str(VERILOG))
    ap.add_argument("--cdl", default=str(CDL))
    ap.add_argument("--pins-report", default=None, help="also write the Via1 landing report to this file")
    a = ap.parse_args()
    rd = run_dir("lefcheck")
    a.lef, a.gds = str(Path(a.lef).resolve()), str(Path(a.gds).resolve())
    problems = compare(a.lef, a.gds, a.verilog, a.cdl)
    n_macros = len(parse_lef(a.lef))
    try:
        rows, landing_problems = pins.check(a.lef, a.gds)
    except GateError:
        for p in problems:
            print("  " + p)
        raise
    problems += landing_problems
    if a.pins_report:
        Path(a.pins_report).write_text(pins.report_text(rows, a.lef, a.gds))
    n_spec = len(spec()["library"]["cells"])
    n_or, warnings = openroad_reads(a.lef, rd)
    # the tech LEF has no macros; every master OpenROAD holds comes from our LEF
    if n_or != n_spec:
        problems.append(f"OpenROAD holds {n_or} masters, the specification has {n_spec} cells")
    problems += [f"OpenROAD: {w.strip()}" for w in warnings]
    ok21, msg21 = lef21_reads(a.lef, rd)
    if not ok21:
        problems.append(f"lef21: {msg21}")
    for p in problems:
        print("  " + p)
    return not problems, (f"{n_macros} macros; strict parse, specification, Verilog, CDL, pins on GDS shapes, "
                          f"OBS, SIZE, Via1 landings of {len(rows)} pin views, OpenROAD and lef21 read-back") + (
        f": {len(problems)} problems: " + "; ".join(problems[:3]) if problems else ": consistent")


if __name__ == "__main__":
    main_wrapper("lefcheck", main)
