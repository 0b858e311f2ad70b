"""Independent checks of the flip-flops' Liberty (stage 2, sequential cells
with their Liberty arcs): the delay arcs re-simulated by the separate bench
(flow/resim/flopbench.py through flow/resim/resim.py: CLK rising->Q rise
and fall, RESET_B falling->Q, within spec [tolerance] resim_rel or
resim_abs_ns), and every constraint table point checked by two
simulations (flow/resim/constraints.py: value + tol passes, value - tol
fails spec [flop]'s criterion). Planted copies of the committed Liberty
files in run/tests/flopcheck/ (a factor of 2 on a setup table, setup and
hold swapped, rise and fall swapped, recovery and removal swapped, the
pulse width of the smaller written value, one point just past each side,
the clear arc's lesser clock level, a garbled or missing table) are each
caught naming the cell and table. The damaged copies are judged against
the same simulations where their values did not change
(flopbench.run_items keeps each simulated instance's result for the
process). The pickers are tested on unequal inputs in both orders. No case
re-characterises.

The same bench judges the flip-flops' leakage_power per state,
cell_leakage_power and internal_power (flopbench.judge_power), and the
capacitance bench (flow/resim/capbench.py) their input capacitances in
each of the twelve states: copies with a capacitance doubled, a state's
leakage doubled, two states' values swapped, cell_leakage_power the
greatest state, CLK->Q rise_power doubled, rise_power and fall_power
swapped, and the clear arc's fall_power the lesser clock level are each
named by cell, pin or state, and entry; one entry of each kind just past
the tolerance on each side; garbled or missing entries cannot run. A swap
of rise_capacitance and fall_capacitance is a listed miss (UNMET.md
U19)."""
import re
import sys

import common
import ngspice as ng
from run import known_miss  # noqa: E402
from helpers import (ROOT, expect_gate_error, expect_judged_fail, extracted_benches, liberty_copies, liberty_file,
                     put_table_rows, resim_measured, table_rows, test_dir)

sys.path.insert(0, str(ROOT / "flow" / "char"))
sys.path.insert(0, str(ROOT / "flow" / "resim"))
import capbench  # noqa: E402
import constraints  # noqa: E402
import flopbench  # noqa: E402
import resim  # noqa: E402

STAGE = 2

_cache = {}


def _spec():
    return common.spec()


def _flops():
    return list(_spec()["library"]["flop_cells"])


def _pex():
    """Extracted netlists of the flip-flop benches, once (flow/pex.py)."""
    if "pex" not in _cache:
        _cache["pex"] = extracted_benches("flopcheck", _flops())
    return _cache["pex"]


def _copies(name):
    return liberty_copies("flopcheck", name)


_lib_file = liberty_file


def _span(text, start, end_marks):
    """End of the block that starts at `start`: the first of end_marks after it."""
    ends = [text.find(m, start + 1) for m in end_marks]
    ends = [e for e in ends if e >= 0]
    return min(ends) if ends else len(text)


def _cell_span(text, cell):
    a = text.index(f"  cell ({cell}) {{")
    return a, _span(text, a, ["\n  cell ("])


def _timing_span(text, cell, pin, ttype, related=None):
    """(start, end) of the timing group of `pin` with timing_type `ttype`
    (and related_pin `related`) in `cell`."""
    a, b = _cell_span(text, cell)
    p = text.index(f"    pin ({pin}) {{", a, b)
    pe = min(_span(text, p, ["\n    pin (", "\n    ff ("]), b)
    k = p
    while True:
        t = text.index("      timing () {", k, pe)
        te = _span(text, t, ["\n      timing () {", "\n      internal_power () {"])
        te = min(te, pe)
        body = text[t:te]
        if f"timing_type : {ttype};" in body and (related is None or f'related_pin : "{related}";' in body):
            return t, te
        k = te


def _group_span(text, cell, pin, ttype, table, related=None):
    """(start, end) of the values(...) text of a table of a timing group."""
    t, te = _timing_span(text, cell, pin, ttype, related)
    g = text.index(f"{table} (", t, te)
    v0 = text.index("values (", g, te)
    v1 = text.index(");", v0)
    return v0, v1 + 2


_values = table_rows
_put = put_table_rows


def _edit_table(path, cell, pin, ttype, table, fn, related=None):
    text = path.read_text()
    sp = _group_span(text, cell, pin, ttype, table, related)
    old = _values(text, sp)
    path.write_text(_put(text, sp, fn(old)))
    return old


def _swap_tables(path, cell, a, b):
    """Exchange the values of two tables a, b = (pin, timing_type, table, related)."""
    text = path.read_text()
    va = _values(text, _group_span(text, cell, *a))
    vb = _values(text, _group_span(text, cell, *b))
    assert va != vb, (cell, a, b)
    text = _put(text, _group_span(text, cell, *a), vb)
    text = _put(text, _group_span(text, cell, *b), va)
    path.write_text(text)
    return va, vb


SETUP_R = ("data", "setup_rising", "rise_constraint")
SETUP_F = ("data", "setup_rising", "fall_constraint")
HOLD_R = ("data", "hold_rising", "rise_constraint")
HOLD_F = ("data", "hold_rising", "fall_constraint")
RECOVERY = ("reset_b", "recovery_rising", "rise_constraint")
REMOVAL = ("reset_b", "removal_rising", "rise_constraint")
CLK_HIGH = ("clock", "min_pulse_width", "rise_constraint")
CLK_LOW = ("clock", "min_pulse_width", "fall_constraint")
RB_LOW = ("reset_b", "min_pulse_width", "fall_constraint")


def _cons(d, cell, cn, tables):
    return constraints.check(lib_dir=d, pex_dir=_pex(), corner_names=[cn], rundir=d / "run", cells=[cell],
                             tables=tables)


# ---- the constraint check on the committed files --------------------------------------------

def test_flop_constraints_committed_pass():
    """Every constraint table of both flip-flops at both corners, every
    table point: value + tol passes spec [flop]'s criterion, value - tol
    fails it (flow/resim/constraints.py with flow/resim/flopbench.py)."""
    ok, detail = constraints.check(pex_dir=_pex(), rundir=test_dir("flopcheck", "cons"), cells=_flops())
    assert ok, detail
    n = len(_flops()) * len(ng.corners(characterised=True)) * len(flopbench.TABLES)
    assert detail.startswith(f"{n} tables"), detail
    print(f"    {detail}")


# ---- planted faults in copies ----------------------------------------------------------------

def test_flop_constraint_factor_two_caught():
    """A copy whose apron_dice_dfrq_1 (slow) setup_rising rise_constraint is
    doubled: the check fails naming the cell, pin and table."""
    cell, cn = "apron_dice_dfrq_1", "slow"
    d = _copies("setup_x2")
    old = _edit_table(_lib_file(d, cn), cell, "D", "setup_rising", "rise_constraint",
                      lambda r: [[2 * x for x in row] for row in r])
    tol = flopbench.criterion()["constraint_tol_ns"]
    assert any(abs(x) > 2 * tol for row in old for x in row), old
    detail = expect_judged_fail(_cons, d, cell, cn, [SETUP_R],
                                names=(f"{cell} {cn} pin D setup_rising rise_constraint",))
    print(f"    {detail[:300]}")


def test_flop_constraint_setup_hold_swapped_caught():
    """apron_dfrq_1 (typical): the setup_rising and hold_rising tables
    exchanged (both edges): the check fails naming setup_rising and
    hold_rising."""
    cell, cn = "apron_dfrq_1", "typical"
    d = _copies("swap_sh")
    for tname in ("rise_constraint", "fall_constraint"):
        _swap_tables(_lib_file(d, cn), cell, ("D", "setup_rising", tname), ("D", "hold_rising", tname))
    detail = expect_judged_fail(_cons, d, cell, cn, [SETUP_R, SETUP_F, HOLD_R, HOLD_F],
                                names=(f"{cell} {cn} pin D setup_rising", f"{cell} {cn} pin D hold_rising"))
    print(f"    {detail[:300]}")


def test_flop_constraint_rise_fall_swapped_caught():
    """apron_dfrq_1 (slow): setup_rising's rise_constraint and
    fall_constraint exchanged: the check fails naming setup_rising."""
    cell, cn = "apron_dfrq_1", "slow"
    d = _copies("swap_rf")
    _swap_tables(_lib_file(d, cn), cell, ("D", "setup_rising", "rise_constraint"),
                 ("D", "setup_rising", "fall_constraint"))
    detail = expect_judged_fail(_cons, d, cell, cn, [SETUP_R, SETUP_F],
                                names=(f"{cell} {cn} pin D setup_rising",))
    print(f"    {detail[:300]}")


def test_flop_constraint_recovery_removal_swapped_caught():
    """apron_dice_dfrq_1 (typical): recovery_rising and removal_rising
    exchanged: the check fails naming both tables."""
    cell, cn = "apron_dice_dfrq_1", "typical"
    d = _copies("swap_rr")
    _swap_tables(_lib_file(d, cn), cell, ("RESET_B", "recovery_rising", "rise_constraint"),
                 ("RESET_B", "removal_rising", "rise_constraint"))
    detail = expect_judged_fail(_cons, d, cell, cn, [RECOVERY, REMOVAL],
                                names=(f"{cell} {cn} pin RESET_B recovery_rising",
                                       f"{cell} {cn} pin RESET_B removal_rising"))
    print(f"    {detail[:300]}")


def _least_written(cell, cn, key, point):
    """A pulse width with which the written value (or clock level) needing
    the shorter pulse passes and the other fails, 2 x tol + 10 ps below the
    committed value at `point` (the smaller written value is at most that),
    found with the check's own bench: (committed value, that width, the
    variant that passes)."""
    s = _spec()
    p = flopbench.criterion(s)
    L = s["liberty"]
    c = ng.corner(cn)
    e = flopbench.expected(cell, s)
    tabs = flopbench.read_tables(ROOT / c.liberty, cell, e, s)
    vals, idx1, _ = tabs[key]
    w = vals[point]
    x = w - 2 * p["constraint_tol_ns"] - 0.01
    net = (_pex() / f"tb_{cell}" / f"tb_{cell}_pex.spice").resolve()
    import pex
    ports = pex.subckt_ports(net, f"tb_{cell}")
    items = [(key, x, idx1[point[0]], None, var) for var in (1, 0)]
    ok = flopbench.run_items(cell, c, net, ports, e, items, L, p, s["tolerance"]["output_level_margin_v"],
                             test_dir("flopcheck", "least", cell, cn))
    assert sorted(ok) == [False, True], (cell, cn, key, point, w, x, ok)
    return w, x, items[ok.index(True)][4]


def test_flop_constraint_least_for_greatest_caught():
    """Copies whose pulse width at one point is the width that the written
    value (or clock level) needing the shorter pulse passes with (the least
    for the greatest): apron_dfrq_1 (typical) CLK high at index_1[1],
    apron_dice_dfrq_1 (typical) CLK low at index_1[0], apron_dfrq_1 (slow)
    RESET_B low at index_1[1] (points where the two needs differ by more
    than twice the tolerance): the check fails naming the table and
    point."""
    tol = flopbench.criterion()["constraint_tol_ns"]
    for cell, cn, key, pin, k in (("apron_dfrq_1", "typical", CLK_HIGH, "CLK", 1),
                                  ("apron_dice_dfrq_1", "typical", CLK_LOW, "CLK", 0),
                                  ("apron_dfrq_1", "slow", RB_LOW, "RESET_B", 1)):
        w, lesser, var = _least_written(cell, cn, key, (k,))
        assert lesser < w - 2 * tol, (cell, key, w, lesser, var)
        d = _copies(f"least_{cell}_{cn}_{key[0]}")

        def fn(r):
            r = [list(x) for x in r]
            r[0][k] = round(lesser, 6)
            return r
        _edit_table(_lib_file(d, cn), cell, pin, key[1], key[2], fn)
        detail = expect_judged_fail(_cons, d, cell, cn, [key],
                                    names=(f"{cell} {cn} pin {pin} min_pulse_width {key[2]} at index_1[{k}]",
                                           "does not"))
        assert detail.startswith("1 constraint fail, in 1 table: "), detail
        print(f"    {cell} {cn} {pin} {key[2]} index_1[{k}]: written {w:g} ns, the lesser need passes with "
              f"{lesser:g} ns (variant {var}), the other fails: {detail[:160]}")


def test_flop_constraint_one_point_just_past_each_side():
    """One point moved by twice the tolerance, the rest of the table kept:
    apron_dfrq_1 (typical) setup_rising fall_constraint down (value + tol
    then is not captured), apron_dice_dfrq_1 (slow) hold_rising
    rise_constraint up (value - tol then keeps the old value: not the
    least), apron_dfrq_1 (slow) removal_rising up and recovery_rising down,
    apron_dice_dfrq_1 (slow) CLK low pulse up (value - tol still captures
    for both written values) and apron_dfrq_1 (typical) RESET_B low pulse
    down (value + tol does not reset for one clock level): each verdict
    names that point alone."""
    tol = flopbench.criterion()["constraint_tol_ns"]
    cases = [("setup_down", "apron_dfrq_1", "typical", SETUP_F, "D", (1, 0), -2, "is not captured"),
             ("hold_up", "apron_dice_dfrq_1", "slow", HOLD_R, "D", (0, 1), 2, "keeps the old value"),
             ("removal_up", "apron_dfrq_1", "slow", REMOVAL, "RESET_B", (1, 1), 2, "still leaves 0"),
             ("recovery_down", "apron_dfrq_1", "slow", RECOVERY, "RESET_B", (0, 0), -2, "does not capture 1"),
             ("clk_low_up", "apron_dice_dfrq_1", "slow", CLK_LOW, "CLK", (1,), 2, "still captures D"),
             ("rb_low_down", "apron_dfrq_1", "typical", RB_LOW, "RESET_B", (0,), -2, "does not reset Q")]
    for name, cell, cn, key, pin, pt, k, want in cases:
        d = _copies(f"past_{name}")
        i, j = (pt[0], pt[1]) if len(pt) == 2 else (0, pt[0])
        at = f"index_1[{pt[0]}] x index_2[{pt[1]}]" if len(pt) == 2 else f"index_1[{pt[0]}]"

        def fn(r):
            r = [list(x) for x in r]
            r[i][j] += k * tol
            return r
        _edit_table(_lib_file(d, cn), cell, pin, key[1], key[2], fn)
        detail = expect_judged_fail(_cons, d, cell, cn, [key],
                                    names=(f"{cell} {cn} pin {pin} {key[1]} {key[2]} at {at}", want))
        assert detail.startswith("1 constraint fail, in 1 table: "), detail


def test_flop_constraints_cannot_run_on_broken_inputs():
    """A copy without apron_dice_dfrq_1's removal_rising group, one whose
    apron_dfrq_1 CLK pulse-width table lost a value, one whose setup table
    has a garbled number, a missing file, and a specification without
    [flop]: the check cannot run (GateError naming the cell, table or
    file); so does a selection with nothing to judge."""
    d = _copies("broken")
    p = _lib_file(d, "typical")
    text = p.read_text()
    t, te = _timing_span(text, "apron_dice_dfrq_1", "RESET_B", "removal_rising")
    body = text[t:te].replace("timing_type : removal_rising;", "timing_type : removal_falling;")
    p.write_text(text[:t] + body + text[te:])
    msg = expect_gate_error(_cons, d, "apron_dice_dfrq_1", "typical", [REMOVAL])
    assert "apron_dice_dfrq_1" in msg and "removal_rising" in msg, msg
    d2 = _copies("short")
    _edit_table(_lib_file(d2, "slow"), "apron_dfrq_1", "CLK", "min_pulse_width", "rise_constraint",
                lambda r: [r[0][:-1]])
    msg = expect_gate_error(_cons, d2, "apron_dfrq_1", "slow", [CLK_HIGH])
    assert "apron_dfrq_1" in msg and "values are not" in msg, msg
    d3 = _copies("garbled")
    p3 = _lib_file(d3, "typical")
    text = p3.read_text()
    v0, v1 = _group_span(text, "apron_dfrq_1", "D", "setup_rising", "fall_constraint")
    k = text.index('"', v0) + 1
    p3.write_text(text[:k] + "x" + text[k + 1:])
    msg = expect_gate_error(_cons, d3, "apron_dfrq_1", "typical", [SETUP_F])
    assert "apron_dfrq_1" in msg or "Liberty" in msg, msg
    d4 = test_dir("flopcheck", "nofile")
    msg = expect_gate_error(_cons, d4, "apron_dfrq_1", "typical", [SETUP_R])
    assert "missing" in msg, msg
    msg = expect_gate_error(_cons, _copies("none"), "apron_dfrq_1", "typical", [])
    assert "nothing judged" in msg, msg
    s = _spec()
    del s["flop"]
    msg = expect_gate_error(flopbench.criterion, s)
    assert "[flop]" in msg, msg


# ---- the pickers on unequal inputs ------------------------------------------------------------

def _verdict_case(key, oks):
    """verdicts() of one point whose items have results oks {(side, var): ok}."""
    e = {"d": "D", "ck": "CLK", "rb": "RESET_B", "q": "Q"}
    tables = {key: ({(0,): 0.3}, [0.05], None)}
    items, ok = [], []
    for (side, var), good in oks.items():
        items.append((key, 0.3 + (0.01 if side == "+" else -0.01), 0.05, None, var, (0,), side))
        ok.append(good)
    return flopbench.verdicts("c", "typical", tables, items, ok, 0.01, e)


def test_flop_pulse_width_judged_as_the_greatest_both_orders():
    """A pulse width passes when value + tol passes for every written value
    (clock level) and value - tol fails for at least one, whichever of the
    two it is and in whichever order the items come; value + tol failing
    for either one fails."""
    for key in (CLK_HIGH, CLK_LOW, RB_LOW):
        for a, b in ((1, 0), (0, 1)):
            # the greater need is a's: b passes already at value - tol
            good = {("+", a): True, ("+", b): True, ("-", a): False, ("-", b): True}
            assert _verdict_case(key, good) == [], (key, a)
            rev = dict(reversed(list(good.items())))
            assert _verdict_case(key, rev) == [], (key, a)
            # value - tol passes for both: not the least
            both = dict(good)
            both[("-", a)] = True
            pr = _verdict_case(key, both)
            assert len(pr) == 1 and "not the least" in pr[0], pr
            # value + tol fails for one of them: the value is not enough for it
            short = dict(good)
            short[("+", a)] = False
            pr = _verdict_case(key, short)
            assert len(pr) == 1 and "does not" in pr[0], pr


def test_flop_clear_arc_is_the_greater_clock_level_both_orders():
    """The clear arc's bench figures are the greater of the clock-low and
    clock-high instances, each figure on its own, in both orders; and
    greatest() of nothing cannot decide."""
    base = {"ck_dly_r": 1e-10, "ck_slw_r": 1e-10, "ck_dly_f": 1e-10, "ck_slw_f": 1e-10}
    for (d0, d1), (s0, s1) in (((5e-10, 4e-10), (1e-10, 2e-10)), ((4e-10, 5e-10), (2e-10, 1e-10))):
        m = dict(base, r0_dly=d0, r1_dly=d1, r0_slw=s0, r1_slw=s1)
        f = flopbench.figures({"m": m, "ck": "CLK", "rb": "RESET_B", "q": "Q"})
        assert abs(f["RESET_B->Q:cell_fall"] - 0.5) < 1e-9, f
        assert abs(f["RESET_B->Q:fall_transition"] - 0.2) < 1e-9, f
    assert flopbench.greatest([0.2, 0.3]) == flopbench.greatest([0.3, 0.2]) == 0.3
    expect_gate_error(flopbench.greatest, [])


# ---- re-simulation of the delay arcs ------------------------------------------------------------

def _measured():
    """The flip-flops' point benches of the re-simulation gate's
    measurement (helpers.resim_measured(): once per test run, shared)."""
    return {k: v for k, v in resim_measured().items() if k[1] in _flops() and v.get("bench") is None}


def _caps():
    """The flip-flops' capacitance benches of the same measurement."""
    return {k: v for k, v in resim_measured().items() if k[1] in _flops() and v.get("bench") == resim.PIN_CAP}


def _grids():
    """The flip-flops' grid benches of the same measurement."""
    return {k: v for k, v in resim_measured().items() if k[1] in _flops() and v.get("bench") == "grid"}


def test_flop_resim_arcs_pass():
    """The separate bench re-simulates both flip-flops' CLK->Q (rise and
    fall) and RESET_B->Q arcs at typical and slow, at resim.POINTS, and
    every point of those arcs' delay and transition tables (the grid
    benches); the committed files agree within the specification's
    tolerances and with its ff form."""
    m = _measured()
    n = len(_flops()) * sum(len(resim.POINTS[c.name]) for c in ng.corners(characterised=True))
    assert len(m) == n, sorted(m)
    notes = []
    for (cn, cell, pt), r in sorted(m.items()):
        probs, nt = flopbench.judge(ROOT / ng.corner(cn).liberty, cell, r, cn)
        assert probs == [], (cell, cn, pt, probs)
        notes += nt
    for x in notes:
        print(f"    note: {x}")
    g = _grids()
    assert sorted(g) == sorted((c.name, cell, resim.GRID) for c in ng.corners(characterised=True) for cell in _flops())
    for (cn, cell, _), r in g.items():
        probs, _ = resim.judge(ROOT / ng.corner(cn).liberty, cell, r, cn)
        assert probs == [], (cell, cn, probs)
        figs = flopbench.grid_figures(dict(r, cell=cell, corner=cn))
        assert sorted(figs) == [("CLK", "Q", t) for t in sorted(("cell_fall", "cell_rise", "fall_transition",
                                                                 "rise_transition"))] + \
            [("RESET_B", "Q", "cell_fall"), ("RESET_B", "Q", "fall_transition")], sorted(figs)
        assert all(len(v) == 25 for v in figs.values()), cell


def test_flop_grid_clear_arc_least_for_greatest():
    """The clear arc's cell_fall table written as the lesser clock level's
    figures at every point of the grid (the least for the greatest), per
    flip-flop and corner: the gate fails naming the cell, corner, arc and
    every point where the two clock levels' figures differ by more than the
    tolerance (apron_dfrq_1's greater level is CLK low, apron_dice_dfrq_1's
    CLK high: both orders)."""
    import gridbench
    t = _spec()["tolerance"]
    rel, abs_ns = t["resim_rel"], t["resim_abs_ns"]
    L = _spec()["liberty"]
    greater = {}
    for (cn, cell, _), r in sorted(_grids().items()):
        pts = gridbench.per_load(r["rows"], flopbench.GRID_MEAS, cell)
        lo = [[min(pts[(i, j)]["r0_dly"], pts[(i, j)]["r1_dly"]) * 1e9 for j in range(5)] for i in range(5)]
        hi = [[max(pts[(i, j)]["r0_dly"], pts[(i, j)]["r1_dly"]) * 1e9 for j in range(5)] for i in range(5)]
        want = {(i, j) for i in range(5) for j in range(5) if hi[i][j] - lo[i][j] > max(rel * hi[i][j], abs_ns)}
        assert len(want) >= 20, (cn, cell, want)
        greater[(cn, cell)] = {"r0" if pts[(i, j)]["r0_dly"] > pts[(i, j)]["r1_dly"] else "r1" for i, j in want}
        d = _copies(f"grid_clear_least_{cn}_{cell}")
        _edit_table(_lib_file(d, cn), cell, "Q", "clear", "cell_fall", lambda rows: lo, related="RESET_B")
        ok, detail = resim.check(lib_dir=d, measured=resim_measured())
        assert ok is False, detail
        (g,) = [x for x in detail.split(": ", 1)[1].split("; ")
                if x.startswith(f"{cell} {cn} arc RESET_B->Q cell_fall at {len(want)} of 25 points: ")]
        named = {(int(a), int(b)) for a, b in re.findall(r"index_1\[(\d)\] x index_2\[(\d)\]", g)}
        assert named == want, (cn, cell, sorted(named ^ want))
        for i, j in want:
            assert gridbench.point_text(i, j, L) in g, (i, j, g)
    assert greater[("typical", "apron_dfrq_1")] == {"r0"} and greater[("typical", "apron_dice_dfrq_1")] == {"r1"}, \
        greater


def _arc_edit(cell, rel, k, f, i, j):
    def fn(text):
        a, b = _cell_span(text, cell)
        t = text.index(f'related_pin : "{rel}";', text.index("    pin (Q) {", a, b))
        g = text.index(f"{k} (", t)
        v = text.index("values (", g)
        rows = list(re.finditer(r'"([^"]*)"', text[v:]))
        nums = [x.strip() for x in rows[i].group(1).split(",")]
        nums[j] = repr(f(float(nums[j])))
        s0, s1 = v + rows[i].start(1), v + rows[i].end(1)
        return text[:s0] + ", ".join(nums) + text[s1:]
    return fn


def _arc_set(cell, rel, k, value, i, j):
    return _arc_edit(cell, rel, k, lambda _: value, i, j)


def _sub(cell, old, new, after=None):
    def fn(text):
        a, b = _cell_span(text, cell)
        s = text.index(after, a, b) if after else a
        k = text.index(old, s, b)
        return text[:k] + new + text[k + len(old):]
    return fn


def test_flop_resim_faults_named():
    """Planted faults in copies of the typical file, each named by the
    flip-flop bench at point index_1[1] x index_2[1]: CLK->Q cell_rise
    doubled; CLK->Q cell_rise and cell_fall swapped; rise_transition halved;
    the clear arc's cell_fall the lesser clock level's figure (the least for
    the greatest); the clear arc's timing_sense negative_unate; the CLK arc's
    timing_type falling_edge; the ff group's clocked_on and next_state
    exchanged."""
    i, j = 1, 1
    m = _measured()
    r_d = m[("typical", "apron_dfrq_1", (i, j))]["m"]
    r_x = m[("typical", "apron_dice_dfrq_1", (i, j))]["m"]
    rise, fall = r_d["ck_dly_r"] * 1e9, r_d["ck_dly_f"] * 1e9
    assert abs(rise - fall) > 0.1 * max(rise, fall), (rise, fall)
    lesser = min(r_x["r0_dly"], r_x["r1_dly"]) * 1e9
    assert lesser < 0.9 * max(r_x["r0_dly"], r_x["r1_dly"]) * 1e9, r_x

    def swap_rf(text):
        text = _arc_set("apron_dfrq_1", "CLK", "cell_rise", fall, i, j)(text)
        return _arc_set("apron_dfrq_1", "CLK", "cell_fall", rise, i, j)(text)
    cases = [("ckq_x2", "apron_dfrq_1", _arc_edit("apron_dfrq_1", "CLK", "cell_rise", lambda x: 2 * x, i, j),
              "arc CLK->Q cell_rise"),
             ("ckq_swap", "apron_dfrq_1", swap_rf, "arc CLK->Q cell_fall"),
             ("slew_half", "apron_dice_dfrq_1",
              _arc_edit("apron_dice_dfrq_1", "CLK", "rise_transition", lambda x: x / 2, i, j),
              "arc CLK->Q rise_transition"),
             ("clear_least", "apron_dice_dfrq_1", _arc_set("apron_dice_dfrq_1", "RESET_B", "cell_fall", lesser, i, j),
              "arc RESET_B->Q cell_fall"),
             ("clear_sense", "apron_dfrq_1",
              _sub("apron_dfrq_1", "timing_sense : positive_unate;", "timing_sense : negative_unate;",
                   'related_pin : "RESET_B";'), "arc RESET_B->Q: timing_sense negative_unate"),
             ("edge", "apron_dice_dfrq_1",
              _sub("apron_dice_dfrq_1", "timing_type : rising_edge;", "timing_type : falling_edge;"),
              "arc CLK->Q: timing_type falling_edge"),
             ("ff_swap", "apron_dfrq_1",
              lambda t: _sub("apron_dfrq_1", 'next_state : "D";', 'next_state : "CLK";')(
                  _sub("apron_dfrq_1", 'clocked_on : "CLK";', 'clocked_on : "D";')(t)),
              "ff group: clocked_on 'D'")]
    for name, cell, fn, want in cases:
        d = _copies(f"resim_{name}")
        p = _lib_file(d, "typical")
        text = p.read_text()
        new = fn(text)
        assert new != text, name
        p.write_text(new)
        r = m[("typical", cell, (i, j))]
        probs, _ = flopbench.judge(p, cell, r, "typical")
        assert probs and any(want in x and cell in x for x in probs), (name, probs)
        # the resim gate's judge names the same through its dispatch
        probs2, _ = resim.judge(p, cell, r, "typical")
        assert probs2 == probs, (name, probs2)


def test_flop_resim_just_past_the_tolerance_each_side():
    """One figure of one flip-flop at one corner set just past the
    tolerance on each side of the bench's value (the rest of the file
    kept): apron_dfrq_1 (slow) CLK->Q cell_fall and apron_dice_dfrq_1
    (typical) RESET_B->Q fall_transition at index_1[1] x index_2[1], each
    at bench x (1 + resim_rel) x 1.002 and bench x (1 - resim_rel) x 0.998
    (or bench +/- 1.002 x resim_abs_ns where that is larger): the judge
    names that arc and entry alone; just inside (x 0.998 and x 1.002
    toward the bench) passes."""
    t = _spec()["tolerance"]
    rel, abs_ns = t["resim_rel"], t["resim_abs_ns"]
    i, j = 1, 1
    m = _measured()
    for cell, cn, rel_pin, entry, meas in (("apron_dfrq_1", "slow", "CLK", "cell_fall", "ck_dly_f"),
                                          ("apron_dice_dfrq_1", "typical", "RESET_B", "fall_transition", None)):
        r = m[(cn, cell, (i, j))]
        b = flopbench.figures(r)[f"{rel_pin}->Q:{entry}"]
        lim = max(rel * b, abs_ns)
        for name, k, bad in (("up", 1.002, True), ("down", -1.002, True), ("up_in", 0.998, False),
                             ("down_in", -0.998, False)):
            d = _copies(f"resim_past_{cell}_{name}")
            p = _lib_file(d, cn)
            p.write_text(_arc_set(cell, rel_pin, entry, b + k * lim, i, j)(p.read_text()))
            probs, _ = flopbench.judge(p, cell, r, cn)
            if bad:
                assert len(probs) == 1 and f"{cell} {cn} arc {rel_pin}->Q {entry} at index_1[{i}] x index_2[{j}]" \
                    in probs[0], (cell, name, probs)
            else:
                assert probs == [], (cell, name, probs)


def test_flop_resim_cannot_run_without_an_arc():
    """A copy whose apron_dice_dfrq_1 has no RESET_B->Q timing group (its
    related_pin renamed), and one whose apron_dfrq_1 is missing: the bench
    cannot judge them (GateError naming the cell), never a pass."""
    d = _copies("resim_noarc")
    p = _lib_file(d, "typical")
    text = p.read_text()
    p.write_text(_sub("apron_dice_dfrq_1", 'related_pin : "RESET_B";', 'related_pin : "X";', "    pin (Q) {")(text))
    r = _measured()[("typical", "apron_dice_dfrq_1", (1, 1))]
    msg = expect_gate_error(flopbench.judge, p, "apron_dice_dfrq_1", r, "typical")
    assert "apron_dice_dfrq_1" in msg and "RESET_B" in msg, msg
    d2 = _copies("resim_nocell")
    p2 = _lib_file(d2, "typical")
    text = p2.read_text()
    p2.write_text(text.replace("cell (apron_dfrq_1) {", "cell (apron_dfrq_9) {"))
    r = _measured()[("typical", "apron_dfrq_1", (1, 1))]
    msg = expect_gate_error(flopbench.judge, p2, "apron_dfrq_1", r, "typical")
    assert "apron_dfrq_1" in msg and "missing" in msg, msg


def test_flop_bench_expectations_come_from_the_spec():
    """The flip-flop bench reads no Liberty for what it expects: its pins
    come from spec [library.flops] checked against the CDL; a specification
    naming a pin the CDL lacks cannot run; the bench imports nothing of the
    characteriser's flip-flop code."""
    import copy
    s = _spec()
    for cell in _flops():
        e = flopbench.expected(cell, s)
        want = s["library"]["flops"][cell]
        assert (e["d"], e["ck"], e["rb"], e["q"]) == (want["data"], want["clock"], want["reset_b"], want["output"])
    s2 = copy.deepcopy(s)
    s2["library"]["flops"]["apron_dfrq_1"] = dict(s2["library"]["flops"]["apron_dfrq_1"], reset_b="RN")
    msg = expect_gate_error(flopbench.expected, "apron_dfrq_1", s2)
    assert "apron_dfrq_1" in msg, msg
    for f in ("flopbench.py", "constraints.py"):
        src = (ROOT / "flow" / "resim" / f).read_text()
        assert "import flop\n" not in src and "import latch\n" not in src and "import characterise" not in src \
            and "import measure" not in src, f


def test_kinds_flop_constraints():
    """The constraint gate as a command on a flip-flop: a copy whose
    apron_dfrq_1 slow setup_rising rise_constraint is doubled is a judged
    FAIL (exit 1) naming the cell and table."""
    from test_05_kinds import judged_fail, wrapped
    d = test_dir("flopcheck", "kinds")
    c = _copies("kinds_x2")
    _edit_table(_lib_file(c, "slow"), "apron_dfrq_1", "D", "setup_rising", "rise_constraint",
                lambda r: [[2 * x + 0.05 for x in row] for row in r])
    body = ("sys.path.insert(0, %r)\nimport constraints\n"
            "def fn():\n    return constraints.check(lib_dir=%r, pex_dir=%r, corner_names=['slow'], rundir=%r, "
            "cells=['apron_dfrq_1'], tables=[('data', 'setup_rising', 'rise_constraint')])\n"
            % (str(ROOT / "flow" / "resim"), str(c), str(_pex()), str(d / "run")))
    judged_fail(wrapped("constraints", body, d), "constraints", "apron_dfrq_1 slow pin D setup_rising rise_constraint")


# ---- capacitance, leakage and internal power --------------------------------------------------

def _rows_edit(text, v, i, j, f):
    """text with number j of row i of the values(...) starting at v set to f(old)."""
    rows = list(re.finditer(r'"([^"]*)"', text[v:]))
    nums = [x.strip() for x in rows[i].group(1).split(",")]
    nums[j] = repr(f(float(nums[j])))
    s0, s1 = v + rows[i].start(1), v + rows[i].end(1)
    return text[:s0] + ", ".join(nums) + text[s1:]


def _power_edit(cell, rel, k, f, i, j):
    """Edit point (i, j) of table k of Q's internal_power group related to rel."""
    def fn(text):
        a, b = _cell_span(text, cell)
        g = text.index("    pin (Q) {", a, b)
        while True:
            g = text.index("      internal_power () {", g + 1, b)
            if f'related_pin : "{rel}";' in text[g:g + 120]:
                break
        v = text.index("values (", text.index(f"{k} (", g))
        return _rows_edit(text, v, i, j, f)
    return fn


def _pin_attr(cell, pin, k, f):
    """Set attribute k of input pin `pin` to f(old)."""
    def fn(text):
        a, b = _cell_span(text, cell)
        p = text.index(f"    pin ({pin}) {{", a, b)
        m = re.compile(rf"\n      {k} : ([^;]*);").search(text, p, b)
        return text[:m.start(1)] + repr(f(float(m.group(1)))) + text[m.end(1):]
    return fn


def _leak_edit(cell, when, f):
    """Set the value of the leakage_power group with `when` to f(old)."""
    def fn(text):
        a, b = _cell_span(text, cell)
        w = text.index(f'when : "{when}";', a, b)
        g = text.rindex("leakage_power () {", a, w)
        m = re.compile(r"value : ([^;]*);").search(text, g, w)
        return text[:m.start(1)] + repr(f(float(m.group(1)))) + text[m.end(1):]
    return fn


def _cell_leak(cell, f):
    def fn(text):
        a, b = _cell_span(text, cell)
        m = re.compile(r"cell_leakage_power : ([^;]*);").search(text, a, b)
        return text[:m.start(1)] + repr(f(float(m.group(1)))) + text[m.end(1):]
    return fn


def _bench(cn, cell, pt):
    r = _measured()[(cn, cell, pt)]
    floor = float(_spec()["tolerance"]["leakage_floor_a"])
    return r, flopbench.power_figures(dict(r, cell=cell, corner=cn), floor)


def _judged(name, cn, cell, pt, fn):
    """(copy, problems) of a copy of the committed files edited by fn,
    judged by the point bench at pt, or (pt resim.PIN_CAP) by the
    capacitance bench."""
    d = _copies(f"pow_{name}")
    p = _lib_file(d, cn)
    text = p.read_text()
    new = fn(text)
    assert new != text, name
    p.write_text(new)
    if pt == resim.PIN_CAP:
        return p, resim.judge(p, cell, _caps()[(cn, cell, pt)], cn)[0]
    r = _measured()[(cn, cell, pt)]
    probs, _ = flopbench.judge(p, cell, r, cn)
    probs2, _ = resim.judge(p, cell, r, cn)
    assert probs2 == probs, (name, probs2)
    return p, probs


def _cap_bench(cn, cell):
    """{pin: {"rise": greatest pF, "fall": greatest pF}} of a flip-flop's
    capacitance bench."""
    margin = _spec()["tolerance"]["output_level_margin_v"]
    figs, _ = capbench.figures(dict(_caps()[(cn, cell, resim.PIN_CAP)], cell=cell, corner=cn), margin)
    return {p: {dr: capbench.greatest_state(f[dr])[1] for dr in f} for p, f in figs.items()}


def test_flop_power_entries_judged():
    """Every flip-flop, corner and resim point: the bench gives the twelve
    leakage states of the specification's flip-flop (reset_b = 0 forces
    Q = 0), cell_leakage_power, and internal power of CLK->Q (rise, fall)
    and RESET_B->Q (fall), and the committed files agree within resim_rel
    (test_flop_resim_arcs_pass judges them; here the bench's own figures
    are checked for what they must be). Every flip-flop and corner: the
    capacitance bench gives each input pin a positive figure in each of
    the twelve states (a rising edge where the pin is 0, a falling one
    where it is 1), and the committed files agree with the greatest."""
    margin = _spec()["tolerance"]["output_level_margin_v"]
    caps = _caps()
    assert sorted(caps) == sorted((c.name, cell, resim.PIN_CAP) for c in ng.corners(characterised=True)
                                  for cell in _flops()), sorted(caps)
    for (cn, cell, _), r in sorted(caps.items()):
        e = flopbench.expected(cell)
        figs, probs = capbench.figures(dict(r, cell=cell, corner=cn), margin)
        assert probs == [] and sorted(figs) == sorted((e["d"], e["ck"], e["rb"])), (cn, cell, sorted(figs), probs)
        for p, f in figs.items():
            # RESET_B is 0 in four states (Q = 0), D and CLK in six
            assert (len(f["rise"]), len(f["fall"])) == ((4, 8) if p == e["rb"] else (6, 6)), (cn, cell, p, f)
            assert all(v > 0 for dr in f for _, v in f[dr]), (cn, cell, p, f)
            assert all(f"!{p}" in st.split("&") for st, _ in f["rise"]), (cn, cell, p, f)
            assert all(p in st.split("&") for st, _ in f["fall"]), (cn, cell, p, f)
        probs, _ = resim.judge(ROOT / ng.corner(cn).liberty, cell, r, cn)
        assert probs == [], (cn, cell, probs)
    for (cn, cell, pt), r in sorted(_measured().items()):
        _, b = _bench(cn, cell, pt)
        e = flopbench.expected(cell)
        leak = [k for k in b if k.startswith("leakage:")]
        assert len(leak) == 12, leak
        assert all(f"!{e['rb']}&{e['q']}" not in k for k in leak), leak
        assert abs(b["cell_leakage_power"] - sum(b[k] for k in leak) / 12) <= 1e-9 * b["cell_leakage_power"]
        for k in ("CLK->Q:rise_power", "CLK->Q:fall_power", "RESET_B->Q:fall_power"):
            assert k in b, (k, b)
        probs, _ = flopbench.judge(ROOT / ng.corner(cn).liberty, cell, r, cn)
        assert probs == [], (cn, cell, pt, probs)


def test_flop_leak_states_from_the_spec():
    """The twelve leakage states come from the specification's flip-flop,
    not from the Liberty's `when` list: a copy whose `when` names a state the
    flip-flop cannot hold (RESET_B = 0 with Q = 1) is named; a copy missing
    one state's group is named by the set comparison."""
    e = flopbench.expected("apron_dfrq_1")
    st = flopbench.leak_states(e)
    assert len(st) == 12 and len({flopbench.state_name(x) for x in st}) == 12
    assert not [x for x in st if x[e["rb"]] == 0 and x[e["q"]] == 1]
    assert list(st[0]) == [e["ck"], e["d"], e["rb"], e["q"]]
    _, probs = _judged("when_bad", "typical", "apron_dfrq_1", (1, 1),
                       _sub("apron_dfrq_1", 'when : "CLK&D&!RESET_B&!Q";', 'when : "CLK&D&!RESET_B&Q";'))
    assert any("apron_dfrq_1 typical leakage_power when 'CLK&D&!RESET_B&Q' selects states []" in x for x in probs), \
        probs

    def drop(text):
        a, b = _cell_span(text, "apron_dice_dfrq_1")
        w = text.index('when : "!CLK&D&RESET_B&Q";', a, b)
        g = text.rindex("    leakage_power () {", a, w)
        end = text.index("    }\n", w) + len("    }\n")
        return text[:g] + text[end:]
    _, probs = _judged("when_missing", "slow", "apron_dice_dfrq_1", (1, 1), drop)
    assert any("apron_dice_dfrq_1 slow leakage_power when states" in x and "!CLK&D&RESET_B&Q" in x
               for x in probs), probs


def test_flop_power_faults_named():
    """Planted faults in copies of the committed files, each named by the
    bench with cell, pin or state, and entry: a capacitance times 2 (one
    pin of each flip-flop, named by the capacitance bench with the state of
    the greatest); one leakage state's value times 2; two states'
    values swapped (states whose values differ); cell_leakage_power written
    as the greatest state instead of the mean; CLK->Q rise_power times 2;
    CLK->Q rise_power and fall_power swapped; the clear arc's fall_power the
    lesser clock level's energy (the least for the greatest)."""
    i, j = 1, 1
    at = f"at index_1[{i}] x index_2[{j}]"
    _, bd = _bench("typical", "apron_dfrq_1", (i, j))
    _, bx = _bench("typical", "apron_dice_dfrq_1", (i, j))
    lib_t = _lib_file(_copies("pow_read"), "typical").read_text()
    import liberty as lb
    leak_d = lb.leakage_by_state(lb.cells(lb.parse_text(lib_t))["apron_dfrq_1"])
    s_a, s_b = "!CLK&D&!RESET_B&!Q", "!CLK&D&RESET_B&!Q"
    assert abs(leak_d[s_a] - leak_d[s_b]) > 0.2 * max(leak_d[s_a], leak_d[s_b]), leak_d
    greatest = max(v for k, v in bx.items() if k.startswith("leakage:"))
    rp, fp = bd["CLK->Q:rise_power"], bd["CLK->Q:fall_power"]
    assert abs(rp - fp) > 0.2 * max(rp, fp), (rp, fp)
    lesser = min(bx["pclock0:fall_power"], bx["pclock1:fall_power"])
    # the lesser level must lie past the tolerance with room to spare, so that writing it is a fault the
    # bench can see (apron_dice_dfrq_1, typical: 0.908 times the greater since its NOR2 clock gate)
    rel = float(_spec()["tolerance"]["resim_rel"])
    assert lesser < (1 - 1.5 * rel) * bx["RESET_B->Q:fall_power"], (rel, bx)

    def swap_states(text):
        text = _leak_edit("apron_dfrq_1", s_a, lambda _: leak_d[s_b])(text)
        return _leak_edit("apron_dfrq_1", s_b, lambda _: leak_d[s_a])(text)

    def swap_power(text):
        text = _power_edit("apron_dfrq_1", "CLK", "rise_power", lambda _: fp, i, j)(text)
        return _power_edit("apron_dfrq_1", "CLK", "fall_power", lambda _: rp, i, j)(text)
    cases = [
        ("cap_x2_d", "apron_dfrq_1", _pin_attr("apron_dfrq_1", "CLK", "capacitance", lambda x: 2 * x),
         ["apron_dfrq_1 typical pin CLK capacitance: Liberty"]),
        ("cap_x2_x", "apron_dice_dfrq_1", _pin_attr("apron_dice_dfrq_1", "RESET_B", "fall_capacitance",
                                                    lambda x: 2 * x),
         ["apron_dice_dfrq_1 typical pin RESET_B fall_capacitance: Liberty"]),
        ("cap_x2_dd", "apron_dfrq_1", _pin_attr("apron_dfrq_1", "D", "rise_capacitance", lambda x: 2 * x),
         ["apron_dfrq_1 typical pin D rise_capacitance: Liberty"]),
        ("leak_x2", "apron_dice_dfrq_1", _leak_edit("apron_dice_dfrq_1", "CLK&!D&RESET_B&Q", lambda x: 2 * x),
         ["apron_dice_dfrq_1 typical leakage_power when CLK&!D&RESET_B&Q:"]),
        ("leak_swap", "apron_dfrq_1", swap_states,
         [f"apron_dfrq_1 typical leakage_power when {s_a}:", f"apron_dfrq_1 typical leakage_power when {s_b}:"]),
        ("cell_leak_greatest", "apron_dice_dfrq_1", _cell_leak("apron_dice_dfrq_1", lambda _: greatest),
         ["apron_dice_dfrq_1 typical cell_leakage_power:"]),
        ("power_x2", "apron_dfrq_1", _power_edit("apron_dfrq_1", "CLK", "rise_power", lambda x: 2 * x, i, j),
         [f"apron_dfrq_1 typical internal_power CLK->Q rise_power {at}:"]),
        ("power_swap", "apron_dfrq_1", swap_power,
         [f"apron_dfrq_1 typical internal_power CLK->Q rise_power {at}:",
          f"apron_dfrq_1 typical internal_power CLK->Q fall_power {at}:"]),
        ("clear_power_least", "apron_dice_dfrq_1",
         _power_edit("apron_dice_dfrq_1", "RESET_B", "fall_power", lambda _: lesser, i, j),
         [f"apron_dice_dfrq_1 typical internal_power RESET_B->Q fall_power {at}:"])]
    for name, cell, fn, wants in cases:
        _, probs = _judged(name, "typical", cell, resim.PIN_CAP if name.startswith("cap_") else (i, j), fn)
        for w in wants:
            assert any(w in x for x in probs), (name, w, probs)
            if "_capacitance:" in w:
                assert any(w in x and "bench greatest" in x and "(state " in x for x in probs), (name, probs)
        assert len(probs) == len(wants), (name, probs)


def test_flop_power_just_past_the_tolerance_each_side():
    """One entry of one flip-flop at one corner set just past the tolerance
    on each side of the bench's figure (the rest of the file kept): pin D's
    capacitance of apron_dfrq_1 (slow; the mean of the capacitance bench's
    greatest rise and fall), state CLK&D&RESET_B&Q's leakage of
    apron_dice_dfrq_1 (typical) and the clear arc's fall_power of
    apron_dfrq_1 (typical, index_1[1] x index_2[1]), each at bench x (1 +/-
    resim_rel x 1.002): the judge names that entry alone; x (1 +/- resim_rel
    x 0.998) passes."""
    rel = _spec()["tolerance"]["resim_rel"]
    i, j = 1, 1
    for cell, cn, key, edit, want in (
            ("apron_dfrq_1", "slow", "pin:D:capacitance",
             lambda v: _pin_attr("apron_dfrq_1", "D", "capacitance", lambda _: v),
             "apron_dfrq_1 slow pin D capacitance: Liberty"),
            ("apron_dice_dfrq_1", "typical", "leakage:CLK&D&RESET_B&Q",
             lambda v: _leak_edit("apron_dice_dfrq_1", "CLK&D&RESET_B&Q", lambda _: v),
             "apron_dice_dfrq_1 typical leakage_power when CLK&D&RESET_B&Q:"),
            ("apron_dfrq_1", "typical", "RESET_B->Q:fall_power",
             lambda v: _power_edit("apron_dfrq_1", "RESET_B", "fall_power", lambda _: v, i, j),
             f"apron_dfrq_1 typical internal_power RESET_B->Q fall_power at index_1[{i}] x index_2[{j}]:")):
        if key.startswith("pin:"):
            g = _cap_bench(cn, cell)[key.split(":")[1]]
            bv, pt = (g["rise"] + g["fall"]) / 2, resim.PIN_CAP
        else:
            bv, pt = _bench(cn, cell, (i, j))[1][key], (i, j)
        for name, k, bad in (("up", 1.002, True), ("down", -1.002, True), ("up_in", 0.998, False),
                             ("down_in", -0.998, False)):
            _, probs = _judged(f"past_{cell}_{key.replace(':', '_').replace('&', '_')}_{name}", cn, cell, pt,
                               edit(bv * (1 + k * rel)))
            if bad:
                assert len(probs) == 1 and want in probs[0], (cell, key, name, probs)
            else:
                assert probs == [], (cell, key, name, probs)


def test_flop_power_cannot_run_on_broken_entries():
    """A garbled capacitance, a garbled leakage value, a missing
    cell_leakage_power, a missing RESET_B internal_power group and a
    garbled internal_power table cannot be judged (GateError naming cell,
    pin or state, and entry); so cannot a bench result without one of its
    leakage measurements, nor a capacitance bench result without one of
    its edges' measurements (naming cell, corner and pin)."""
    i, j = 1, 1
    r = _measured()[("typical", "apron_dfrq_1", (i, j))]
    cases = [("cap_garbled", _sub("apron_dfrq_1", "      capacitance : ", "      capacitance : x", "    pin (CLK) {"),
              ["apron_dfrq_1", "pin CLK", "capacitance"]),
             ("leak_garbled", _sub("apron_dfrq_1", "value : ", "value : x", 'when : "!CLK&D&RESET_B&!Q";'),
              ["apron_dfrq_1", "leakage_power when '!CLK&D&RESET_B&Q'", "value"]),
             ("cell_leak_missing", _sub("apron_dfrq_1", "cell_leakage_power :", "cell_leakage_powe :"),
              ["apron_dfrq_1", "cell_leakage_power"]),
             ("power_missing", lambda t: _sub("apron_dfrq_1", 'related_pin : "RESET_B";', 'related_pin : "X";',
                                              "      internal_power () {")(t),
              ["apron_dfrq_1", "internal_power", "RESET_B"]),
             ("power_garbled", _power_edit("apron_dfrq_1", "CLK", "fall_power", lambda x: x, 0, 0),
              ["apron_dfrq_1", "CLK->Q", "fall_power"])]
    for name, fn, wants in cases:
        d = _copies(f"pow_broken_{name}")
        p = _lib_file(d, "typical")
        text = p.read_text()
        new = fn(text)
        if name == "power_garbled":
            a, b = _cell_span(new, "apron_dfrq_1")
            g = new.index('related_pin : "CLK";', new.index("      internal_power () {", a, b))
            v = new.index("values (", new.index("fall_power (", g))
            k = new.index('"', v)
            new = new[:k + 1] + "0.1, " + new[k + 1:]   # one number too many in the first row
        assert new != text, name
        p.write_text(new)
        if name == "cap_garbled":
            msg = expect_gate_error(resim.judge, p, "apron_dfrq_1", _caps()[("typical", "apron_dfrq_1", resim.PIN_CAP)],
                                    "typical")
        else:
            msg = expect_gate_error(flopbench.judge, p, "apron_dfrq_1", r, "typical")
        assert all(w in msg for w in wants), (name, msg)
    m = dict(r["m"])
    del m["leak3"]
    msg = expect_gate_error(flopbench.judge, ROOT / ng.corner("typical").liberty, "apron_dfrq_1", dict(r, m=m),
                            "typical")
    assert "apron_dfrq_1" in msg and "leak3" in msg, msg
    rc = _caps()[("typical", "apron_dfrq_1", resim.PIN_CAP)]
    pins = {p: dict(v) for p, v in rc["pins"].items()}
    pins["CLK"]["m"] = {k: v for k, v in pins["CLK"]["m"].items() if k != "cp4"}
    msg = expect_gate_error(resim.judge, ROOT / ng.corner("typical").liberty, "apron_dfrq_1", dict(rc, pins=pins),
                            "typical")
    assert "apron_dfrq_1 typical pin CLK" in msg and "cp4" in msg, msg


def _synthetic(p0, p1, leaks):
    """A bench result with the clear arc's supply charges giving energies p0
    (CLK = 0) and p1 (CLK = 1) pJ and the given twelve leakage currents (A)."""
    e = flopbench.expected("apron_dfrq_1")
    v = 3.0
    m = {"ck_qs_r": -1e-13, "ck_qs_f": -1e-13, "ck_vq_0": 0.0, "ck_vq_r": v, "ck_vq_fb": v, "ck_vq_f": 0.0,
         "r0_qs": -p0 * 1e-12 / v, "r1_qs": -p1 * 1e-12 / v}
    for k, x in enumerate(leaks):
        m[f"leak{k}"] = x
    return dict(e, m=m, vdd=v, slew=0.2, cl=0.01, point=(1, 1), cell="apron_dfrq_1", corner="typical")


def test_flop_power_greatest_and_mean_on_unequal_inputs_both_orders():
    """The clear arc's fall_power is the greater of the two clock levels'
    energies, in both orders; cell_leakage_power is the mean of the twelve
    states (not the greatest or the least), for a list and its reverse."""
    leaks = [1e-12 * (k + 1) for k in range(12)]
    for p0, p1 in ((0.5, 0.3), (0.3, 0.5)):
        f = flopbench.power_figures(_synthetic(p0, p1, [0.0] * 12), 1e-15)
        assert abs(f["RESET_B->Q:fall_power"] - 0.5) < 1e-9, f
        assert abs(f["pclock0:fall_power"] - p0) < 1e-9 and abs(f["pclock1:fall_power"] - p1) < 1e-9, f
    for ls in (leaks, leaks[::-1]):
        f = flopbench.power_figures(_synthetic(0.1, 0.1, ls), 1e-15)
        assert abs(f["cell_leakage_power"] - 6.5e-12 * 3.0 * 1e12) < 1e-9, f
    msg = expect_gate_error(flopbench.power_figures, _synthetic(0.1, 0.1, [-1e-12] + [0.0] * 11), 1e-15)
    assert "flows back into VDD" in msg, msg


@known_miss("U19", "the greatest rise_capacitance and fall_capacitance of apron_dfrq_1's pins (and of "
            "apron_dice_dfrq_1's CLK and RESET_B) differ by less than the specification's resim_rel (5 %) over "
            "the twelve states, so a swap of the two stays within tolerance",
            r"^apron_dfrq_1 typical pin D: rise_capacitance and fall_capacitance swapped, the judge finds nothing$")
def test_flop_swap_rise_fall_capacitance_known_miss():
    """rise_capacitance and fall_capacitance swapped on each input pin of
    each flip-flop, per corner: the capacitance bench's judge must name the
    pin's entry."""
    import liberty as lb
    for cn in ("typical", "slow"):
        for cell in _flops():
            e = flopbench.expected(cell)
            for pin in (e["d"], e["ck"], e["rb"]):
                d = _copies(f"pow_swapcap_{cn}_{cell}_{pin}")
                p = _lib_file(d, cn)
                pa = lb.pins(lb.cells(lb.parse(p))[cell])[pin].attrs()
                rc, fc = float(pa["rise_capacitance"]), float(pa["fall_capacitance"])
                text = _pin_attr(cell, pin, "rise_capacitance", lambda _: fc)(p.read_text())
                p.write_text(_pin_attr(cell, pin, "fall_capacitance", lambda _: rc)(text))
                probs, _ = resim.judge(p, cell, _caps()[(cn, cell, resim.PIN_CAP)], cn)
                assert any(f"{cell} {cn} pin {pin} " in x for x in probs), (
                    f"{cell} {cn} pin {pin}: rise_capacitance and fall_capacitance swapped, the judge "
                    + ("finds nothing" if not probs else "names other entries: " + "; ".join(probs)))


def test_flop_power_bench_reads_no_liberty():
    """The capacitance and leakage decks and the bench's power figures read
    no Liberty file: their sources hold no Liberty reader call."""
    import inspect
    src = "".join(inspect.getsource(f) for f in (capbench.deck, capbench.plan, flopbench.leak_deck,
                                                  flopbench.corner_runs, flopbench.power_figures, flopbench.leak_states,
                                                  flopbench.stage_nets, flopbench.stage_values))
    assert "lb." not in src and "parse" not in src and "liberty_" not in src, src
