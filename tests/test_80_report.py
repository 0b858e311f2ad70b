"""The cell report (reports/cells.md) is remade from the committed Liberty
files and the kit's Liberty, and must equal the committed one."""
import report
from helpers import ROOT, test_dir

STAGE = 1


def test_committed_report_equals_a_fresh_one():
    fresh = report.render()
    committed = (ROOT / "reports" / "cells.md").read_text()
    assert fresh == committed, "reports/cells.md is stale: run $PYTHON_EXE flow/report.py"


def test_interpolation_at_and_between_table_points():
    import liberty as L
    t = L.Table([0.0, 1.0, 3.0], [0.0, 2.0], [[0.0, 2.0], [1.0, 3.0], [5.0, 9.0]])
    assert report.interp(t, 1.0, 2.0) == 3.0
    assert report.interp(t, 0.5, 0.0) == 0.5
    assert abs(report.interp(t, 2.0, 1.0) - 0.5 * (2.0 + 7.0)) < 1e-12
    assert report.interp(t, 3.0, 2.0) == 9.0
    from helpers import expect_gate_error
    expect_gate_error(report.interp, t, 4.0, 1.0)


def _rows(text):
    """{cell: cells of its row in the first table} of a report, read with a
    plain split (the latches' constraint table below it is not read here)."""
    out = {}
    for line in text.splitlines():
        if line.startswith("| apron_"):
            c = [x.strip() for x in line.strip().strip("|").split("|")]
            out.setdefault(c[0], c)
    return out


def _lef_sizes_plain():
    """{macro: (w, h)} of the committed LEF, read with a plain line match
    (independent of the strict reader the report uses)."""
    import re
    text = (ROOT / "lef" / "apron.lef").read_text()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*\n(.*?)^END \1[ \t]*$", text, re.M | re.S):
        w, h = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", m.group(2), re.M).groups()
        out[m.group(1)] = (float(w), float(h))
    return out


def test_new_cells_beside_the_kit():
    """The tie cells beside the kit's tie cells (area and leakage, no arc and
    no input); the latch cells beside sg13g2_dlhq_1 with their LEF area, their
    G->Q and D->Q delays (equal to the committed Liberty's at the table
    point) and input capacitance, and a constraint table; the DICE latch's
    area as a ratio to the unhardened latch's, equal to the ratio of the
    committed LEF's sizes (read here with a plain line match)."""
    import common
    lib = common.spec()["library"]
    text = report.render()
    rows = _rows(text)
    assert list(rows) == lib["cells"], list(rows)
    for cell, kit in (("apron_tiehi", "sg13g2_tiehi"), ("apron_tielo", "sg13g2_tielo")):
        r = rows[cell]
        assert r[6] == kit and r[2] == r[3] == "– (no arc)" and r[4] == "– (no input)", r
        assert float(r[5]) == 0.0 and float(r[7]) > 0 and float(r[10]) > 0, r   # zero bias: leakage 0
    sizes = _lef_sizes_plain()
    import liberty as L
    s = common.spec()
    typ = L.cells(L.parse(ROOT / s["corners"]["typical"]["liberty"]))
    for cell in lib["latch_cells"]:
        r = rows[cell]
        assert r[6] == "sg13g2_dlhq_1" and "next issue" not in " ".join(r), r
        w, h = sizes[cell]
        assert r[1] == f"{w * h:.4f}", (r, w, h)
        # G->Q and D->Q at index_1[1] x index_2[1], read here from the committed file
        q = lb_timing = None
        for t in L.pins(typ[cell])["Q"].groups("timing"):
            rel = t.attrs()["related_pin"]
            cr, cf = (L.table(t.group(k)).at(1, 1) * 1e3 for k in ("cell_rise", "cell_fall"))
            assert f"{rel}→Q {cr:.1f} / {cf:.1f}" in r[2], (rel, cr, cf, r[2])
            q = lb_timing = True
        assert q and lb_timing
        cd = float(typ[cell].group("pin", "D").attr("capacitance")) * 1e3
        assert r[4].startswith(f"D {cd:.2f}, G "), r[4]
        assert "GATE→Q" in r[8] and "D→Q" in r[8], r[8]
    assert "| cell | setup rise / fall, typical |" in text and "sg13g2_dlhq_1 |" in text
    (wd, hd), (wp, hp) = sizes["apron_dice_latq_1"], sizes["apron_latq_1"]
    ratio = (wd * hd) / (wp * hp)
    assert f"ratio {ratio:.3f}." in text, text
    a_d, a_p, rr = report.area_ratio({"x": (round(wd * 1000), round(hd * 1000)),
                                      "y": (round(wp * 1000), round(hp * 1000))}, "x", "y")
    assert abs(rr - ratio) < 1e-12 and abs(a_d - wd * hd) < 1e-9 and abs(a_p - wp * hp) < 1e-9
    # the other order gives the reciprocal (unequal areas)
    assert abs(report.area_ratio({"x": (960, 6720), "y": (480, 6720)}, "x", "y")[2] - 2.0) < 1e-12
    assert abs(report.area_ratio({"x": (960, 6720), "y": (480, 6720)}, "y", "x")[2] - 0.5) < 1e-12


def test_report_cannot_run_without_a_latch_in_the_lef():
    """A copy of the LEF without the DICE latch: the report cannot be made
    (GateError naming the cell), never a row of dashes."""
    import sys
    from helpers import CASES, expect_gate_error
    sys.path.insert(0, str(CASES / "lef"))
    import lef_damage
    d = test_dir("report", "nolatch")
    (d / "apron.lef").write_text(lef_damage.drop_macro((ROOT / "lef" / "apron.lef").read_text(), "apron_dice_latq_1"))
    msg = expect_gate_error(report.render, d / "apron.lef")
    assert "apron_dice_latq_1" in msg, msg
