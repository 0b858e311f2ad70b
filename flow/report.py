"""Cell report: area, delay, input capacitance and leakage of each APRON cell,
set beside the kit's own sg13g2_stdcell cells of the same function.

APRON figures come from the committed Liberty files (lib/), read at the
table point index_1[1] x index_2[1] (the Verilog models' delay point). The
kit's figures come from its typical Liberty (1.2 V thin-oxide cells, read
from $PDK_ROOT at run time), bilinearly interpolated to the same input
transition and load; the kit has no tap cell.

Tie cells have no input and no timing arc: area and leakage only, beside
the kit's sg13g2_tiehi and sg13g2_tielo. The flip-flops (spec flop_cells)
are not characterised in this release (UNMET.md): their row gives the area
from the committed LEF beside the kit's sg13g2_dfrbpq_1's, and says so. The latch cells (spec latch_cells)
stand beside the kit's sg13g2_dlhq_1 (pins D, GATE, Q): in the main table
their G->Q (rising_edge) and D->Q (transparent) delays and the input
capacitance of D and G; in a second table setup and hold (setup_falling,
hold_falling; rise_constraint / fall_constraint: D rising / falling) and the
minimum pulse width of G high, at D and G transitions of
LATCH_CONSTRAINT_NS: APRON at that exact point of its constraint tables,
the kit interpolated bilinearly (linearly for the pulse width) in its own.
Below the tables, the DICE latch's area as a ratio to the unhardened
latch's, from the LEF sizes.

usage: report.py [--out reports/cells.md]   (a test checks that the
committed report equals this script's output)
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "char"))
from common import ROOT, GateError, main_wrapper, pdk_root, spec  # noqa: E402
import liberty as L  # noqa: E402

KIT_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
PAIRS = {"apron_inv_1": "sg13g2_inv_1", "apron_buf_1": "sg13g2_buf_1",
         "apron_tiehi": "sg13g2_tiehi", "apron_tielo": "sg13g2_tielo",
         "apron_latq_1": "sg13g2_dlhq_1", "apron_dice_latq_1": "sg13g2_dlhq_1", "apron_dfrq_1": "sg13g2_dfrbpq_1", "apron_dice_dfrq_1": "sg13g2_dfrbpq_1",
         "apron_tap": None,
         "apron_fill_1": "sg13g2_fill_1", "apron_fill_2": "sg13g2_fill_2", "apron_fill_4": "sg13g2_fill_4"}
# The DICE latch and the unhardened latch whose area ratio the report gives.
DICE, PLAIN = "apron_dice_latq_1", "apron_latq_1"
LATCH_CONSTRAINT_NS = 0.5   # D and G transition of the setup, hold and pulse-width figures
KIT_LATCH_PINS = ("D", "GATE", "Q")
LEF = ROOT / "lef" / "apron.lef"


def interp(t, x, y):
    """Bilinear interpolation in a Table at (x, y), inside its index ranges."""
    i1, i2 = t.index_1, t.index_2
    if not (i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]):
        raise GateError(f"({x}, {y}) outside the table")
    a = max(k for k in range(len(i1) - 1) if i1[k] <= x) if x < i1[-1] else len(i1) - 2
    b = max(k for k in range(len(i2) - 1) if i2[k] <= y) if y < i2[-1] else len(i2) - 2
    fx = (x - i1[a]) / (i1[a + 1] - i1[a])
    fy = (y - i2[b]) / (i2[b + 1] - i2[b])
    v = t.at
    return ((1 - fx) * (1 - fy) * v(a, b) + fx * (1 - fy) * v(a + 1, b)
            + (1 - fx) * fy * v(a, b + 1) + fx * fy * v(a + 1, b + 1))


def figures(lib, cell, x, y, exact, timing=True):
    """{area, leak, and with timing=True for a cell with an input and an
    output: cell_rise, cell_fall (first output from first input), cin} of a
    Liberty cell; a missing cell cannot be reported (GateError)."""
    cs = L.cells(lib)
    if cell not in cs:
        raise GateError(f"Liberty library {lib.args[0] if lib.args else ''}: no cell {cell}")
    c = cs[cell]
    a = c.attrs()
    out = {"area": float(a["area"]), "leak": float(a["cell_leakage_power"]) if "cell_leakage_power" in a else None}
    ps = L.pins(c)
    ins = [n for n, p in ps.items() if p.attrs().get("direction") == "input"]
    outs = [n for n, p in ps.items() if p.attrs().get("direction") == "output"]
    if timing and ins and outs:
        templates = {g.args[0]: {"index_1": L.numbers(",".join(g.complexes("index_1")[0].args)),
                                 "index_2": L.numbers(",".join(g.complexes("index_2")[0].args))}
                     for g in lib.groups("lu_table_template") if g.complexes("index_1") and g.complexes("index_2")}
        t = L.timing_of(c, outs[0], ins[0])
        for k in ("cell_rise", "cell_fall"):
            tab = L.table(t.group(k), templates)
            out[k] = tab.at_point(x, y) if exact else interp(tab, x, y)
        out["cin"] = float(ps[ins[0]].attrs()["capacitance"])
    return out


def _templates(lib):
    out = {}
    for g in lib.groups("lu_table_template"):
        i1 = g.complexes("index_1")
        i2 = g.complexes("index_2")
        out[g.args[0]] = {"index_1": L.numbers(",".join(i1[0].args)) if i1 else None,
                          "index_2": L.numbers(",".join(i2[0].args)) if i2 else None}
    return out


def _timing(cg, pin, related, ttype):
    ts = [t for t in L.pins(cg)[pin].groups("timing") if t.attrs().get("related_pin") == related
          and t.attrs().get("timing_type") == ttype]
    if len(ts) != 1:
        raise GateError(f"cell {cg.args[0]} pin {pin}: {len(ts)} {ttype} groups related to {related}")
    return ts[0]


def _interp1(idx, vals, x):
    if not idx[0] <= x <= idx[-1]:
        raise GateError(f"{x} outside the table {idx}")
    k = max(i for i in range(len(idx) - 1) if idx[i] <= x) if x < idx[-1] else len(idx) - 2
    f = (x - idx[k]) / (idx[k + 1] - idx[k])
    return (1 - f) * vals[k] + f * vals[k + 1]


def latch_figures(lib, cell, pins, x, y, xc, exact):
    """{area, leak, gq_rise, gq_fall, dq_rise, dq_fall, cin_d, cin_g,
    setup_rise, setup_fall, hold_rise, hold_fall, mpw} of a latch (pins: D,
    G, Q names). Delays at (x, y), constraints at D = G = xc; exact: read at
    the table point (APRON), else interpolate (the kit)."""
    d, g, q = pins
    cs = L.cells(lib)
    if cell not in cs:
        raise GateError(f"Liberty library {lib.args[0] if lib.args else ''}: no cell {cell}")
    c = cs[cell]
    a = c.attrs()
    tp = _templates(lib)
    out = {"area": float(a["area"]), "leak": float(a["cell_leakage_power"])}
    for key, rel, ttype in (("gq", g, "rising_edge"), ("dq", d, "combinational")):
        t = _timing(c, q, rel, ttype)
        for k in ("cell_rise", "cell_fall"):
            tab = L.table(t.group(k), tp)
            out[f"{key}_{k[5:]}"] = tab.at_point(x, y) if exact else interp(tab, x, y)
    ps = L.pins(c)
    out["cin_d"] = float(ps[d].attrs()["capacitance"])
    out["cin_g"] = float(ps[g].attrs()["capacitance"])
    for key, ttype in (("setup", "setup_falling"), ("hold", "hold_falling")):
        t = _timing(c, d, g, ttype)
        for k, e in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            tab = L.table(t.group(k), tp)
            out[f"{key}_{e}"] = tab.at_point(xc, xc) if exact else interp(tab, xc, xc)
    t = _timing(c, g, g, "min_pulse_width")
    grp = t.group("rise_constraint")
    i1 = grp.complexes("index_1")
    idx = L.numbers(",".join(i1[0].args)) if i1 else tp[grp.args[0]]["index_1"]
    vals = L.numbers(grp.complexes("values")[0].args[0])
    if exact:
        if xc not in idx:
            raise GateError(f"{cell}: {xc} is not a point of the pulse-width table {idx}")
        out["mpw"] = vals[idx.index(xc)]
    else:
        out["mpw"] = _interp1(idx, vals, xc)
    return out


def lef_areas(path=None):
    """{macro: (width nm, height nm)} of the committed LEF (flow/lefcheck.py's
    strict reader)."""
    import lefcheck
    lf = lefcheck.read_lef(path or LEF)
    out = {}
    for n, m in lf.macros.items():
        if m.size is None:
            raise GateError(f"LEF macro {n} has no SIZE")
        out[n] = m.size
    return out


def area_ratio(sizes, a, b):
    """(area of a, area of b, a / b) in um2 from LEF sizes in nm."""
    for c in (a, b):
        if c not in sizes:
            raise GateError(f"the LEF has no macro {c}")
    wa, ha = sizes[a]
    wb, hb = sizes[b]
    return wa * ha / 1e6, wb * hb / 1e6, (wa * ha) / (wb * hb)


def render(lef=None):
    s = spec()
    li = s["liberty"]
    lib = s["library"]
    latches = list(lib.get("latch_cells", []))
    ties = list(lib.get("tie_cells", []))
    x, y = li["slew_index_ns"][1], li["load_index_pf"][1]
    typ = L.parse(ROOT / s["corners"]["typical"]["liberty"])
    slow = L.parse(ROOT / s["corners"]["slow"]["liberty"])
    kit = L.parse(pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIB)
    sizes = lef_areas(lef)
    # the kit's leakage unit is 1pW as ours; check rather than assume
    for lb_, name in ((typ, "APRON typical"), (kit, KIT_LIB)):
        if lb_.attrs().get("leakage_power_unit") != "1pW" or lb_.attrs().get("time_unit") != "1ns":
            raise GateError(f"{name}: units are not 1ns / 1pW")
    f = lambda v, k=1.0, d=1: "–" if v is None else f"{v * k:.{d}f}"  # noqa: E731
    d = lambda a, b: f"{f(a, 1e3)} / {f(b, 1e3)}" if a is not None else "–"  # noqa: E731
    xc = LATCH_CONSTRAINT_NS
    lrows = []
    rows = ["| cell | area µm² | rise / fall ps, typical | rise / fall ps, slow | input cap fF | leakage pW, typical "
            "| kit cell (1.2 V) | kit area µm² | kit rise / fall ps | kit input cap fF | kit leakage pW |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in lib["cells"]:
        if cell not in PAIRS:
            raise GateError(f"{cell}: no kit cell named beside it in flow/report.py PAIRS")
        k = PAIRS[cell]
        if cell in lib.get("flop_cells", []):
            # not characterised in this release (UNMET.md): area from the LEF beside the kit's area
            if cell not in sizes:
                raise GateError(f"the LEF has no macro {cell}")
            w, h = sizes[cell]
            kc = L.cells(kit).get(k)
            if kc is None:
                raise GateError(f"{KIT_LIB}: no cell {k}")
            ka = float(kc.attr("area"))
            nc = "– (not characterised)"
            rows.append(f"| {cell} | {w * h / 1e6:.4f} | {nc} | {nc} | {nc} | {nc} | {k} | {ka:.4f} | – | – | – |")
            continue
        if cell in latches:
            if cell not in sizes:
                raise GateError(f"the LEF has no macro {cell}")
            e = lib["latches"][cell]
            pins = (e["data"], e["enable"], e["output"])
            t = latch_figures(typ, cell, pins, x, y, xc, True)
            sl = latch_figures(slow, cell, pins, x, y, xc, True)
            kf = latch_figures(kit, k, KIT_LATCH_PINS, x, y, xc, False)
            w, h = sizes[cell]
            if abs(w * h / 1e6 - t["area"]) > 1e-6:
                raise GateError(f"{cell}: Liberty area {t['area']} differs from the LEF's {w * h / 1e6}")
            lt = lambda z: (f"{pins[1]}→{pins[2]} {d(z['gq_rise'], z['gq_fall'])}; "  # noqa: E731
                            f"{pins[0]}→{pins[2]} {d(z['dq_rise'], z['dq_fall'])}")
            kl = (f"GATE→Q {d(kf['gq_rise'], kf['gq_fall'])}; D→Q {d(kf['dq_rise'], kf['dq_fall'])}")
            rows.append(f"| {cell} | {t['area']:.4f} | {lt(t)} | {lt(sl)} | {pins[0]} {f(t['cin_d'], 1e3, 2)}, "
                        f"{pins[1]} {f(t['cin_g'], 1e3, 2)} | {f(t['leak'], 1, 3)} | {k} | {f(kf['area'], 1, 4)} | "
                        f"{kl} | D {f(kf['cin_d'], 1e3, 2)}, GATE {f(kf['cin_g'], 1e3, 2)} | {f(kf['leak'], 1, 3)} |")
            lrows.append((cell, t, sl, k, kf))
            continue
        t, sl = figures(typ, cell, x, y, True), figures(slow, cell, x, y, True)
        kf = figures(kit, k, x, y, False) if k else {}
        if cell in ties:
            rise_t = rise_s = "– (no arc)"
            cin = "– (no input)"
            krf = "– (no arc)"
            kcin = "– (no input)"
        else:
            rise_t, rise_s = d(t.get('cell_rise'), t.get('cell_fall')), d(sl.get('cell_rise'), sl.get('cell_fall'))
            cin = f(t.get('cin'), 1e3, 2)
            krf = d(kf.get('cell_rise'), kf.get('cell_fall')) if k else '–'
            kcin = f(kf.get('cin'), 1e3, 2) if k else '–'
        rows.append(f"| {cell} | {t['area']:.4f} | {rise_t} | {rise_s} | {cin} | {f(t['leak'], 1, 3)} | "
                    f"{k or '– (the kit has no tap cell)'} | {f(kf.get('area'), 1, 4) if k else '–'} | "
                    f"{krf} | {kcin} | {f(kf.get('leak'), 1, 3) if k else '–'} |")
    head = [
        "# APRON cells beside the kit's cells",
        "",
        "Made by `$PYTHON_EXE flow/report.py` from the committed Liberty files and the",
        "committed LEF; a test (tests/test_80_report.py) remakes it on every CI run and",
        "requires it to be equal.",
        f"Delays at input transition {x} ns (20-80 %) and load {y} pF: APRON at that exact",
        f"table point; the kit's cells ({KIT_LIB}: 1.2 V thin-oxide devices, 3.78 µm rows)",
        "interpolated bilinearly to it. APRON rows are 6.72 µm tall and run at 3.3 V",
        "(typical: mos_tt, 3.3 V, 25 °C; slow: mos_ss, 3.0 V, 125 °C).",
        "",
    ]
    tail = [""]
    if ties:
        if "leakage_floor_a" not in s["tolerance"]:
            raise GateError("spec [tolerance] leakage_floor_a missing")
        tail += ["Tie cells have no input and no timing arc; their leakage is the one state's. With",
                 "the output unloaded every device of apron_tiehi and apron_tielo sits at zero bias,",
                 "and the characteriser writes a supply current below the specification's",
                 f"leakage_floor_a ({s['tolerance']['leakage_floor_a']:g} A) as 0.", ""]
    if latches:
        tail += [f"Latch cells: delays G→Q (rising_edge) and D→Q (transparent), rise / fall; input",
                 "capacitance of D and G; leakage the mean of the (D, G, Q) states. Constraints at D and",
                 f"G transitions of {xc} ns (ps; setup and hold rise / fall: D rising / falling; the",
                 "criterion is the specification's [latch] capture criterion, stated in the Liberty",
                 "header; the kit's figures are its own characteriser's, whose criterion its file does",
                 "not state):", "",
                 "| cell | setup rise / fall, typical | hold rise / fall, typical | min pulse G high, typical "
                 "| setup rise / fall, slow | hold rise / fall, slow | min pulse G high, slow | kit cell "
                 "| kit setup | kit hold | kit min pulse |",
                 "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, t, sl, k, kf in lrows:
            tail.append(f"| {cell} | {d(t['setup_rise'], t['setup_fall'])} | {d(t['hold_rise'], t['hold_fall'])} | "
                        f"{f(t['mpw'], 1e3)} | {d(sl['setup_rise'], sl['setup_fall'])} | "
                        f"{d(sl['hold_rise'], sl['hold_fall'])} | {f(sl['mpw'], 1e3)} | {k} | "
                        f"{d(kf['setup_rise'], kf['setup_fall'])} | {d(kf['hold_rise'], kf['hold_fall'])} | "
                        f"{f(kf['mpw'], 1e3)} |")
        tail.append("")
    if DICE in lib["cells"] and PLAIN in lib["cells"]:
        a_d, a_p, ratio = area_ratio(sizes, DICE, PLAIN)
        (wd, _), (wp, _) = sizes[DICE], sizes[PLAIN]
        tail += [f"DICE latch area against the unhardened latch (LEF sizes): {DICE} {wd / 1e3:g} µm wide, "
                 f"{a_d:.4f} µm²; {PLAIN} {wp / 1e3:g} µm wide, {a_p:.4f} µm²; ratio {ratio:.3f}.", ""]
    return "\n".join(head + rows + tail).rstrip("\n") + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(ROOT / "reports" / "cells.md"))
    a = ap.parse_args()
    Path(a.out).write_text(render())
    return True, f"wrote {a.out}"


if __name__ == "__main__":
    main_wrapper("report", main)
