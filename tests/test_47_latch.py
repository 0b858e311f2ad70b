"""The latches' Liberty (stage 2, sequential cells with their Liberty arcs):
the kit's latch form in the committed files, OpenSTA reading them, the
two-simulation constraint check (flow/resim/constraints.py) on the committed
files and on planted copies in run/tests/latch/ (a factor of 2, setup and
hold tables swapped, rise and fall swapped, the least value for the
greatest, one point just past the tolerance on each side), the latch arcs
of the re-simulation bench and their planted faults, and the pickers on
unequal inputs in both orders. No case re-characterises."""
import re
import sys
from pathlib import Path

import common
import libcheck
import ngspice as ng
from helpers import (ROOT, expect_gate_error, expect_judged_fail, extracted_benches, liberty_copies, liberty_file,
                     put_table_rows, resim_measured, table_rows, test_dir)

sys.path.insert(0, str(ROOT / "flow" / "char"))
sys.path.insert(0, str(ROOT / "flow" / "resim"))
import constraints  # noqa: E402
import latch  # noqa: E402  (flow/char/latch.py)
import latchbench  # noqa: E402
import liberty as lb  # noqa: E402
import resim  # noqa: E402

STAGE = 2

_cache = {}


def _spec():
    return common.spec()


def _latches():
    return list(_spec()["library"]["latch_cells"])


def _pex():
    """Extracted netlists of the latch benches, once (flow/pex.py)."""
    if "pex" not in _cache:
        _cache["pex"] = extracted_benches("latch", _latches())
    return _cache["pex"]


def _copies(name):
    return liberty_copies("latch", name)


_lib_file = liberty_file


def _group_span(text, cell, pin, ttype, table):
    """(start, end) of the values(...) text of a constraint table."""
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
    p = text.index(f"    pin ({pin}) {{", a, b)
    k = text.index(f"timing_type : {ttype};", p, b)
    g = text.index(f"{table} (", k, b)
    v0 = text.index("values (", g)
    v1 = text.index(");", v0)
    return v0, v1 + 2


_values = table_rows
_put = put_table_rows


def _edit_table(path, cell, pin, ttype, table, fn):
    text = path.read_text()
    sp = _group_span(text, cell, pin, ttype, table)
    old = _values(text, sp)
    path.write_text(_put(text, sp, fn(old)))
    return old


# ---- the committed files -------------------------------------------------------------------

def test_latch_liberty_has_the_kit_form():
    """Each latch at each corner: a latch group (IQ, IQN) with the
    specification's enable and data_in; Q = IQ; Q's timing from D
    (combinational, positive_unate) and from G (rising_edge) on the full
    delay grid, internal_power from both; D's setup_falling and
    hold_falling from G (rise_constraint and fall_constraint on the
    constraint template, whose indices are the specification's
    constraint_slew_index_ns); G a clock pin with a min_pulse_width
    rise_constraint; six leakage states with `when`, and
    cell_leakage_power their mean; the header states the criterion with the
    specification's numbers."""
    s = _spec()
    L, p = s["liberty"], s["latch"]
    idx = p["constraint_slew_index_ns"]
    for c in ng.corners(characterised=True):
        text = (ROOT / c.liberty).read_text()
        head = text[:text.index("library (")]
        for w in ("Constraint criterion (capture, spec [latch])", f"{p['capture_settle_ns']:g} ns to",
                  f"Bisection by {p['bisection_steps']} halvings", "setup_falling", "hold_falling",
                  "min_pulse_width"):
            assert w in head, (w, head)
        lib = lb.parse(ROOT / c.liberty)
        tmpl = {g.args[0]: g for g in lib.groups("lu_table_template")}
        n = len(idx)
        assert lb.numbers(",".join(tmpl[f"constraint_{n}x{n}"].complexes("index_1")[0].args)) == idx
        assert tmpl[f"constraint_{n}x{n}"].attrs() == {"variable_1": "constrained_pin_transition",
                                                      "variable_2": "related_pin_transition"}
        for cell in _latches():
            e = s["library"]["latches"][cell]
            d, g, q = e["data"], e["enable"], e["output"]
            cg = lb.cells(lib)[cell]
            lg = cg.group("latch")
            assert lg.args == ["IQ", "IQN"] and lg.attrs() == {"enable": g, "data_in": d}, lg
            pins = lb.pins(cg)
            assert pins[q].attr("function") == "IQ"
            td = lb.timing_of(cg, q, d).attrs()
            tg = lb.timing_of(cg, q, g).attrs()
            assert (td["timing_type"], td["timing_sense"]) == ("combinational", "positive_unate"), td
            assert tg["timing_type"] == "rising_edge", tg
            for rel in (d, g):
                t = lb.timing_of(cg, q, rel)
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tab = lb.table(t.group(k))
                    assert tab.index_1 == L["slew_index_ns"] and tab.index_2 == L["load_index_pf"]
                    assert all(x > 0 for r in tab.values for x in r), (cell, rel, k)
                pw = lb.internal_power_of(cg, q, rel)
                for k in ("rise_power", "fall_power"):
                    lb.table(pw.group(k))
            types = sorted(t.attrs()["timing_type"] for t in pins[d].groups("timing"))
            assert types == ["hold_falling", "setup_falling"], types
            for t in pins[d].groups("timing"):
                assert t.attrs()["related_pin"] == g
                for k in ("rise_constraint", "fall_constraint"):
                    tab = lb.table(t.group(k))
                    assert tab.index_1 == idx and tab.index_2 == idx, (cell, k)
            assert pins[g].attr("clock") == "true"
            (mp,) = pins[g].groups("timing")
            assert mp.attrs() == {"related_pin": g, "timing_type": "min_pulse_width"}
            st = lb.leakage_by_state(cg)
            assert sorted(st) == sorted(latch.when_text((d, g, q), x) for x in latch.states()), st
            mean = sum(st.values()) / 6
            assert abs(float(cg.attr("cell_leakage_power")) - mean) <= 1e-5 * mean, (cell, st)


def test_opensta_reads_the_latches():
    """OpenSTA reads each committed file with no warning and lists every
    cell of the specification, the latches included."""
    d = test_dir("latch", "sta")
    for c in ng.corners(characterised=True):
        assert libcheck.sta_read(ROOT / c.liberty, d / c.name) == [], c.name
        text = (d / c.name / f"read_{Path(c.liberty).stem}.log").read_text()
        for cell in _latches():
            assert f"APRON_CELL {cell}" in text, (cell, text)


# ---- the constraint check ---------------------------------------------------------------------

def test_constraints_committed_pass():
    """Every constraint of both latches at both corners, every table point:
    value + tol captures (for hold: keeps the old value), value - tol does
    not (the separate bench, flow/resim/constraints.py)."""
    ok, detail = constraints.check(pex_dir=_pex(), rundir=test_dir("latch", "cons"), cells=_latches())
    assert ok, detail
    n = len(_latches()) * len(ng.corners(characterised=True)) * len(constraints.TABLES)
    assert detail.startswith(f"{n} tables"), detail
    print(f"    {detail}")


def _cons(d, cell, cn, tables):
    return constraints.check(lib_dir=d, pex_dir=_pex(), corner_names=[cn], rundir=d / "run", cells=[cell],
                             tables=tables)


SETUP_R = ("setup_falling", "rise_constraint")
SETUP_F = ("setup_falling", "fall_constraint")
HOLD_R = ("hold_falling", "rise_constraint")
HOLD_F = ("hold_falling", "fall_constraint")
MPW = ("min_pulse_width", "rise_constraint")


def test_constraint_factor_two_caught():
    """A copy whose setup_falling rise_constraint of apron_latq_1 (slow) is
    doubled, and one whose G pulse width of apron_dice_latq_1 (typical) is
    halved: the check fails naming the cell, pin and table."""
    for name, cell, cn, pin, key, fn in (
            ("setup_x2", "apron_latq_1", "slow", "D", SETUP_R, lambda r: [[2 * x for x in row] for row in r]),
            ("mpw_half", "apron_dice_latq_1", "typical", "G", MPW, lambda r: [[x / 2 for x in row] for row in r])):
        d = _copies(name)
        _edit_table(_lib_file(d, cn), cell, pin, key[0], key[1], fn)
        detail = expect_judged_fail(_cons, d, cell, cn, [key],
                                    names=(f"{cell} {cn} pin {pin} {key[0]} {key[1]}",))
        print(f"    {name}: {detail[:300]}")


def test_constraint_setup_hold_swapped_caught():
    """apron_latq_1 (typical): the setup_falling and hold_falling tables
    exchanged (both edges): the check fails naming setup_falling and
    hold_falling."""
    d = _copies("swap_sh")
    p = _lib_file(d, "typical")
    text = p.read_text()
    for tname in ("rise_constraint", "fall_constraint"):
        ss = _group_span(text, "apron_latq_1", "D", "setup_falling", tname)
        sv = _values(text, ss)
        hs = _group_span(text, "apron_latq_1", "D", "hold_falling", tname)
        hv = _values(text, hs)
        text = _put(text, hs, sv)
        ss = _group_span(text, "apron_latq_1", "D", "setup_falling", tname)
        text = _put(text, ss, hv)
    p.write_text(text)
    detail = expect_judged_fail(_cons, d, "apron_latq_1", "typical", [SETUP_R, SETUP_F, HOLD_R, HOLD_F],
                                names=("pin D setup_falling", "pin D hold_falling"))
    print(f"    {detail[:300]}")


def test_constraint_rise_fall_swapped_caught():
    """apron_dice_latq_1 (slow): setup_falling's rise_constraint and
    fall_constraint exchanged: the check fails naming setup_falling."""
    d = _copies("swap_rf")
    p = _lib_file(d, "slow")
    text = p.read_text()
    rs = _group_span(text, "apron_dice_latq_1", "D", "setup_falling", "rise_constraint")
    fs = _group_span(text, "apron_dice_latq_1", "D", "setup_falling", "fall_constraint")
    rv, fv = _values(text, rs), _values(text, fs)
    assert rv != fv
    text = _put(text, fs, rv)
    rs = _group_span(text, "apron_dice_latq_1", "D", "setup_falling", "rise_constraint")
    p.write_text(_put(text, rs, fv))
    detail = expect_judged_fail(_cons, d, "apron_dice_latq_1", "slow", [SETUP_R, SETUP_F],
                                names=("apron_dice_latq_1 slow pin D setup_falling",))
    print(f"    {detail[:300]}")


def test_constraint_least_for_greatest_caught():
    """A copy whose apron_latq_1 (slow) setup_falling fall_constraint holds
    the table's least value at every point (min for max): the check fails
    naming the table."""
    d = _copies("min_for_max")
    old = _edit_table(_lib_file(d, "slow"), "apron_latq_1", "D", "setup_falling", "fall_constraint",
                      lambda r: [[min(min(x) for x in r)] * len(row) for row in r])
    assert max(max(x) for x in old) > min(min(x) for x in old) + 0.05, old
    detail = expect_judged_fail(_cons, d, "apron_latq_1", "slow", [SETUP_F],
                                names=("apron_latq_1 slow pin D setup_falling fall_constraint",))
    print(f"    {detail[:300]}")


def test_constraint_one_point_just_past_each_side():
    """One point of apron_dice_latq_1 (typical) hold_falling rise_constraint
    moved by 1.5 x the tolerance up (value - tol then keeps the old value:
    the value is not the least) and, in another copy, down (value + tol then
    loses it); the rest of the table passes: the verdict names that point
    alone."""
    tol = _spec()["latch"]["constraint_tol_ns"]
    for name, k, want in (("up", 1.5, "(the value is not the least)"), ("down", -1.5, "is captured")):
        d = _copies(f"past_{name}")

        def fn(r):
            r = [list(x) for x in r]
            r[2][0] += k * tol
            return r
        _edit_table(_lib_file(d, "typical"), "apron_dice_latq_1", "D", "hold_falling", "rise_constraint", fn)
        detail = expect_judged_fail(_cons, d, "apron_dice_latq_1", "typical", [HOLD_R],
                                    names=("hold_falling rise_constraint at index_1[2] x index_2[0]", want))
        assert detail.startswith("1 constraint fail, in 1 table: "), detail


def test_constraints_cannot_run_on_broken_inputs():
    """A copy without apron_latq_1's hold_falling group, one whose setup
    table lost a row, and a missing file: the check cannot run (GateError
    naming the cell or file); so does a selection with nothing to judge."""
    d = _copies("broken")
    p = _lib_file(d, "typical")
    text = p.read_text()
    a = text.index("  cell (apron_latq_1) {")
    k = text.index("timing_type : hold_falling;", a)
    text = text[:k] + "timing_type : hold_rising;" + text[k + len("timing_type : hold_falling;"):]
    p.write_text(text)
    msg = expect_gate_error(_cons, d, "apron_latq_1", "typical", [HOLD_R])
    assert "apron_latq_1" in msg and "hold_falling" in msg, msg
    d2 = _copies("short")
    _edit_table(_lib_file(d2, "slow"), "apron_dice_latq_1", "D", "setup_falling", "rise_constraint", lambda r: r[:-1])
    msg = expect_gate_error(_cons, d2, "apron_dice_latq_1", "slow", [SETUP_R])
    assert "apron_dice_latq_1" in msg and "values are not" in msg, msg
    d3 = test_dir("latch", "nofile")
    msg = expect_gate_error(_cons, d3, "apron_latq_1", "typical", [SETUP_R])
    assert "missing" in msg, msg
    msg = expect_gate_error(_cons, _copies("none"), "apron_latq_1", "typical", [])
    assert "nothing judged" in msg, msg


# ---- re-simulation of the latch arcs -------------------------------------------------------------

def _measured():
    """The re-simulation gate's measurement (helpers.resim_measured():
    every cell and corner, once per test run, shared)."""
    return resim_measured()


def _latch_only(m, bench=None):
    """The latches' typical benches of m: the point benches, or (bench
    "grid") the grid benches."""
    return {k: v for k, v in m.items() if v["kind"] == "latch" and k[0] == "typical" and v.get("bench") == bench}


def test_resim_latch_arcs_pass():
    """The separate bench re-simulates both latches' D->Q and G->Q arcs,
    internal energy and leakage states at typical, every point of both
    arcs' delay and transition tables (the grid benches), and both input
    pins' capacitance in each of the six states (the capacitance benches);
    the committed file agrees within the specification's tolerances."""
    m = _latch_only(_measured())
    assert len(m) == len(_latches()) * len(resim.POINTS["typical"]), sorted(m)
    for (cn, cell, pt), r in m.items():
        probs, _ = latchbench.judge(ROOT / ng.corner(cn).liberty, cell, r, cn)
        assert probs == [], (cell, pt, probs)
    g = _latch_only(_measured(), "grid")
    assert sorted(g) == sorted(("typical", cell, resim.GRID) for cell in _latches()), sorted(g)
    for (cn, cell, _), r in g.items():
        probs, _ = resim.judge(ROOT / ng.corner(cn).liberty, cell, r, cn)
        assert probs == [], (cell, probs)
        figs = latchbench.grid_figures(dict(r, cell=cell, corner=cn))
        assert sorted(figs) == sorted((rel, "Q", t) for rel in ("D", "G") for t in ("cell_rise", "cell_fall",
                                                                                   "rise_transition",
                                                                                   "fall_transition")), sorted(figs)
        assert all(len(v) == 25 for v in figs.values()), cell
    c = _latch_only(_measured(), resim.PIN_CAP)
    assert sorted(c) == sorted(("typical", cell, resim.PIN_CAP) for cell in _latches()), sorted(c)
    for (cn, cell, _), r in c.items():
        assert sorted(r["pins"]) == ["D", "G"] and all(len(p["edges"]) == 6 for p in r["pins"].values()), cell
        probs, _ = resim.judge(ROOT / ng.corner(cn).liberty, cell, r, cn)
        assert probs == [], (cell, probs)


def _judge_copy(d, cell, pt=(1, 1)):
    """The problems of the typical copy in d: the latch's point bench at pt,
    or (pt resim.PIN_CAP) its capacitance bench."""
    r = _measured()[("typical", cell, pt)]
    if pt == resim.PIN_CAP:
        return resim.judge(_lib_file(d, "typical"), cell, r, "typical")[0]
    return latchbench.judge(_lib_file(d, "typical"), cell, r, "typical")[0]


def test_resim_latch_faults_named():
    """Planted faults in copies of the typical file, each named by the
    latch bench: G->Q cell_rise doubled at the bench point, D->Q
    cell_fall halved, the latch group's enable and data_in exchanged,
    D->Q's timing_sense negative_unate, G->Q's timing_type falling_edge, one
    leakage state doubled, G's rise_capacitance doubled (named by the
    capacitance bench with the state of its greatest rising edge)."""
    i, j = 1, 1

    def table_edit(cell, rel, k, f):
        def fn(text):
            a = text.index(f"  cell ({cell}) {{")
            t = text.index(f'related_pin : "{rel}";', text.index("    pin (Q) {", a))
            g = text.index(f"{k} (", t)
            v = text.index("values (", g)
            rows = list(re.finditer(r'"([^"]*)"', text[v:]))
            nums = [x.strip() for x in rows[i].group(1).split(",")]
            nums[j] = repr(f(float(nums[j])))
            s0, s1 = v + rows[i].start(1), v + rows[i].end(1)
            return text[:s0] + ", ".join(nums) + text[s1:]
        return fn

    def sub(cell, old, new):
        def fn(text):
            a = text.index(f"  cell ({cell}) {{")
            k = text.index(old, a)
            return text[:k] + new + text[k + len(old):]
        return fn

    cell = "apron_latq_1"
    cases = [("gq_x2", table_edit(cell, "G", "cell_rise", lambda x: 2 * x), "arc G->Q cell_rise"),
             ("dq_half", table_edit("apron_dice_latq_1", "D", "cell_fall", lambda x: x / 2), "arc D->Q cell_fall"),
             ("latch_swap", sub(cell, 'enable : "G";\n      data_in : "D";', 'enable : "D";\n      data_in : "G";'),
              "latch group: enable 'D'"),
             ("sense", sub(cell, "timing_sense : positive_unate;", "timing_sense : negative_unate;"),
              "arc D->Q: timing_sense negative_unate"),
             ("edge", sub(cell, "timing_type : rising_edge;", "timing_type : falling_edge;"),
              "arc G->Q: timing_type falling_edge"),
             ("leak", None, "leakage_power when D&!G&Q"),
             ("gcap", None, "pin G rise_capacitance")]
    for name, fn, want in cases:
        d = _copies(f"resim_{name}")
        p = _lib_file(d, "typical")
        c = "apron_dice_latq_1" if name == "dq_half" else cell
        if name == "leak":
            text = p.read_text()
            a = text.index(f"  cell ({c}) {{")
            k = text.index('when : "D&!G&Q";', a)
            v = text.rindex("value : ", a, k)
            e = text.index(";", v)
            p.write_text(text[:v + 8] + repr(2 * float(text[v + 8:e])) + text[e:])
        elif name == "gcap":
            text = p.read_text()
            a = text.index(f"  cell ({c}) {{")
            g = text.index("    pin (G) {", a)
            v = text.index("rise_capacitance : ", g)
            e = text.index(";", v)
            x = float(text[v + 19:e])
            p.write_text(text[:v + 19] + repr(2 * x) + text[e:])
        else:
            p.write_text(fn(p.read_text()))
        probs = _judge_copy(d, c, resim.PIN_CAP if name == "gcap" else (1, 1))
        assert probs and any(want in x and c in x for x in probs), (name, probs)
        if name == "gcap":
            assert any(f"{c} typical {want}: Liberty" in x and "bench greatest" in x and "(state " in x
                       for x in probs), probs
        # the resim gate itself fails on the copy, naming the same
        ok, detail = resim.check(lib_dir=d, corner_names=["typical"], measured=_measured())
        assert not ok and want in detail, (name, detail)


def test_resim_latch_expectations_come_from_the_spec():
    """The latch bench reads no Liberty: its pins, states and storage nodes
    come from the specification and the CDL; a specification whose latch
    entry names the wrong pins cannot run."""
    s = _spec()
    for cell in _latches():
        e = latchbench.expected(cell, s)
        want = s["library"]["latches"][cell]
        assert (e["d"], e["g"], e["q"]) == (want["data"], want["enable"], want["output"])
        assert len(e["states"]) == 6 and all(not (st[e["g"]] == 1 and st[e["q"]] != st[e["d"]]) for st in e["states"])
        assert e["nodes"] == s["storage"][cell]["nodes"]
    import copy
    s2 = copy.deepcopy(s)
    s2["library"]["latches"]["apron_latq_1"] = {"data": "G", "enable": "D", "output": "Q"}
    ok_names = latchbench.expected("apron_latq_1", s2)  # D/G exchanged: still the CDL's pins
    assert ok_names["d"] == "G"
    s2["library"]["latches"]["apron_latq_1"] = {"data": "A", "enable": "G", "output": "Q"}
    msg = expect_gate_error(latchbench.expected, "apron_latq_1", s2)
    assert "apron_latq_1" in msg, msg
    src = (ROOT / "flow" / "resim" / "latchbench.py").read_text()
    assert "import measure" not in src and "import characterise" not in src and "import latch " not in src


# ---- pickers ------------------------------------------------------------------------------------

def test_pulse_width_is_the_greater_direction_both_orders():
    """The written pulse width is the greater of writing 1 and writing 0,
    whatever their order, at each G transition; and the writer writes it."""
    n = 3
    for a, b in ((0.2, 0.3), (0.3, 0.2)):
        cons = {"mpw": {(i, v): (a if v == 1 else b) for i in range(n) for v in (1, 0)}}
        assert latch.mpw_values(cons, n) == [0.3] * n, (a, b)
    import characterise
    import cellinfo
    sys.path.insert(0, str(ROOT / "tests"))
    import test_40_liberty as t40
    s = _spec()
    c = ng.corner("typical")
    d = test_dir("latch", "writer")
    for k, mpw in enumerate(((0.2, 0.3), (0.3, 0.2))):
        data = t40._synthetic_data([c], (1e-15, 1e-15), (1e-12, 1e-12))
        for cell in _latches():
            data[cell]["typical"] = t40._synthetic_latch(cell, (1e-15, 1e-15), (1e-12, 1e-12), mpw)
        p = d / f"w{k}.lib"
        characterise.write_liberty(p, c, s, data, cellinfo.lef_sizes(), "ngspice-test")
        cg = lb.cells(lb.parse(p))["apron_latq_1"]
        (mp,) = lb.pins(cg)["G"].groups("timing")
        vals = lb.numbers(mp.group("rise_constraint").complexes("values")[0].args[0])
        assert vals == [0.3] * n, (k, vals)


def test_capture_criterion_on_known_waveforms():
    """The characteriser's capture criterion: every sample in the window and
    both ends within the margin; one sample outside (either side of the
    target) fails."""
    t = [0, 1e-9, 2e-9, 3e-9, 4e-9]
    assert latch.captured(t, [0, 3.3, 3.3, 3.3, 3.3], 1, 1.0, 4.0, 3.3, 0.1)
    assert not latch.captured(t, [0, 3.3, 3.1, 3.3, 3.3], 1, 1.0, 4.0, 3.3, 0.1)
    assert latch.captured(t, [3.3, 0.0, 0.05, 0.0, 0.0], 0, 1.0, 4.0, 3.3, 0.1)
    assert not latch.captured(t, [3.3, 0.0, 0.0, 0.0, 0.2], 0, 1.0, 4.0, 3.3, 0.1)


def test_resim_latch_cannot_run_without_an_arc():
    """A copy whose apron_dice_latq_1 has no G->Q timing group (its
    related_pin renamed): the latch bench cannot judge it (GateError naming
    the cell and the arc), never a pass."""
    d = _copies("resim_noarc")
    p = _lib_file(d, "typical")
    text = p.read_text()
    a = text.index("  cell (apron_dice_latq_1) {")
    k = text.index('related_pin : "G";', text.index("    pin (Q) {", a))
    p.write_text(text[:k] + 'related_pin : "X";' + text[k + len('related_pin : "G";'):])
    msg = expect_gate_error(latchbench.judge, p, "apron_dice_latq_1",
                            _measured()[("typical", "apron_dice_latq_1", (1, 1))], "typical")
    assert "apron_dice_latq_1" in msg and "from G" in msg, msg


def test_kinds_constraints():
    """The constraint gate as a command: a missing netlist folder cannot run
    (exit 2); a copy whose apron_latq_1 slow setup_falling rise_constraint
    is doubled is a judged FAIL (exit 1) naming the cell and table."""
    from test_05_kinds import cannot_run, cli, judged_fail, wrapped
    d = test_dir("latch", "kinds")
    cannot_run(cli("resim/constraints.py", "--lib", d / "none", "--pex", d / "none"), "constraints", "missing")
    c = _copies("kinds_x2")
    _edit_table(_lib_file(c, "slow"), "apron_latq_1", "D", "setup_falling", "rise_constraint",
                lambda r: [[2 * x for x in row] for row in r])
    body = ("sys.path.insert(0, %r)\nimport constraints\n"
            "def fn():\n    return constraints.check(lib_dir=%r, pex_dir=%r, corner_names=['slow'], rundir=%r, "
            "cells=['apron_latq_1'], tables=[('setup_falling', 'rise_constraint')])\n"
            % (str(ROOT / "flow" / "resim"), str(c), str(_pex()), str(d / "run")))
    judged_fail(wrapped("constraints", body, d), "constraints", "apron_latq_1 slow pin D setup_falling rise_constraint")
