"""Cell facts read from the project's own sources: ports and directions from
cdl/apron.cdl (the schematics, written as source from each cell's intended
circuit, never derived from the layout), sizes from the LEF, functions from
spec/apron.toml [library.functions]."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from common import ROOT, GateError, spec  # noqa: E402

CDL = ROOT / "cdl" / "apron.cdl"
SUPPLIES = ("VDD", "VSS")


def cdl_cells(path=None):
    """{cell: {"ports": [...], "dirs": {pin: I|O|B}}} from the CDL file."""
    p = Path(path) if path else CDL
    if not p.is_file():
        raise GateError(f"CDL file missing: {p}")
    out = {}
    cur = None
    lines = p.read_text().splitlines()
    k = 0
    while k < len(lines):
        l = lines[k]
        t = l.split()
        if t and t[0].upper() == ".SUBCKT":
            ports = t[2:]
            while k + 1 < len(lines) and lines[k + 1].startswith("+"):
                k += 1
                ports += lines[k][1:].split()
            cur = t[1]
            out[cur] = {"ports": [x for x in ports if "=" not in x], "dirs": {}}
        elif t and t[0].upper() == "*.PININFO" and cur:
            for x in t[1:]:
                n, d = x.split(":")
                out[cur]["dirs"][n] = d.upper()
        elif t and t[0].upper() == ".ENDS":
            cur = None
        k += 1
    return out


def signal_ports(cell, path=None):
    """Signal ports of `cell` in CDL order (= Verilog port order) with
    directions: [(name, "input"|"output")]."""
    c = cdl_cells(path).get(cell)
    if c is None:
        raise GateError(f"cell {cell} not in the CDL file")
    out = []
    for p in c["ports"]:
        if p in SUPPLIES:
            continue
        d = c["dirs"].get(p)
        if d not in ("I", "O"):
            raise GateError(f"cell {cell}: port {p} has no I/O direction in *.PININFO")
        out.append((p, "input" if d == "I" else "output"))
    return out


def lef_path():
    for p in (ROOT / "build" / "lef" / "apron.lef", ROOT / "lef" / "apron.lef"):
        if p.is_file():
            return p
    raise GateError("no LEF file (build/lef/apron.lef or lef/apron.lef)")


def lef_sizes(path=None):
    """{macro: (width_um, height_um)} from a LEF file."""
    p = Path(path) if path else lef_path()
    text = p.read_text()
    out = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2), re.M)
        if not s:
            raise GateError(f"LEF {p}: macro {m.group(1)} has no SIZE")
        out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def functions():
    """{cell: {output: expression}} of the logic and tie cells, from the
    specification. A logic or tie cell without an entry fails; so does a
    tie cell whose entry is not one output held at the constant 0 or 1."""
    s = spec()
    f = s["library"].get("functions")
    if not f:
        raise GateError("spec [library.functions] missing")
    for c in list(s["library"]["logic_cells"]) + list(s["library"].get("tie_cells", [])):
        if c not in f:
            raise GateError(f"spec [library.functions] has no entry for {c}")
    for c in s["library"].get("tie_cells", []):
        if len(f[c]) != 1 or list(f[c].values())[0].strip() not in ("0", "1"):
            raise GateError(f"spec [library.functions] {c} = {f[c]}: a tie cell holds one output at 0 or 1")
    return f


# The role lists of spec [library]: every cell is in exactly one of them, or
# is the tap_cell.
ROLE_LISTS = (("logic", "logic_cells"), ("tie", "tie_cells"), ("latch", "latch_cells"),
              ("flop", "flop_cells"), ("fill", "fill_cells"))


def roles(lib=None):
    """{cell: "logic" | "tie" | "latch" | "flop" | "tap" | "fill"} of the
    specification's [library] cells (lib: that table; default the
    specification's). A cell with no role or two, or a role list naming a
    cell that is not in [library] cells, cannot be judged (GateError)."""
    lib = spec()["library"] if lib is None else lib
    out = {}
    for c in lib["cells"]:
        rs = [r for r, key in ROLE_LISTS if c in lib.get(key, [])]
        if c == lib.get("tap_cell"):
            rs.append("tap")
        if len(rs) != 1:
            raise GateError(f"specification: cell {c} has {'no role' if not rs else 'roles ' + ', '.join(rs)} "
                            "among logic_cells, tie_cells, latch_cells, flop_cells, tap_cell and fill_cells")
        out[c] = rs[0]
    named = [x for _, key in ROLE_LISTS for x in lib.get(key, [])] + [lib.get("tap_cell")]
    for c in named:
        if c not in out:
            raise GateError(f"specification: {c} has a role but is not in [library] cells")
    return out


def liberty_cells(lib=None):
    """The cells the Liberty files hold, in the specification's order: every
    [library] cell (the latch cells with their latch groups and sequential
    arcs, the flip-flops with their ff groups and sequential arcs)."""
    return list(roles(lib))


def flop_cells(lib=None):
    """The specification's flip-flops (spec [library] flop_cells)."""
    lib = spec()["library"] if lib is None else lib
    return list(lib.get("flop_cells", []))


def latch_entry(cell, s=None):
    """{"data", "enable", "output"} of a latch cell from spec
    [library.latches]; the pins must be the cell's CDL signal ports (data
    and enable inputs, the output an output). The one reader of that
    table (the characteriser and the Verilog models use it)."""
    s = s or spec()
    e = s["library"].get("latches", {}).get(cell)
    if not e or sorted(e) != ["data", "enable", "output"]:
        raise GateError(f"{cell}: spec [library.latches] must give data, enable and output, found {e!r}")
    sig = dict(signal_ports(cell))
    want = {e["data"]: "input", e["enable"]: "input", e["output"]: "output"}
    if len(want) != 3 or sig != want:
        raise GateError(f"{cell}: CDL signal ports {sig}, the specification's latch pins {want}")
    return dict(e)


def flop_entry(cell, s=None):
    """{"data", "clock", "reset_b", "output"} of a flip-flop from spec
    [library.flops]; the pins must be the cell's CDL signal ports (data,
    clock and reset_b inputs, the output an output). The one reader of
    that table (the characteriser and the Verilog models use it)."""
    s = s or spec()
    e = s["library"].get("flops", {}).get(cell)
    if not e or sorted(e) != ["clock", "data", "output", "reset_b"]:
        raise GateError(f"{cell}: spec [library.flops] must give data, clock, reset_b and output, found {e!r}")
    sig = dict(signal_ports(cell))
    want = {e["data"]: "input", e["clock"]: "input", e["reset_b"]: "input", e["output"]: "output"}
    if len(want) != 4 or sig != want:
        raise GateError(f"{cell}: CDL signal ports {sig}, the specification's flip-flop pins {want}")
    return dict(e)
