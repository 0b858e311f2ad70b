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
re-characterises."""
import re
import sys

import common
import ngspice as ng
from helpers import (ROOT, expect_gate_error, expect_judged_fail, extracted_benches, liberty_copies, liberty_file,
                     put_table_rows, table_rows, test_dir)

sys.path.insert(0, str(ROOT / "flow" / "char"))
sys.path.insert(0, str(ROOT / "flow" / "resim"))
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
    if "resim" not in _cache:
        _pex()
        _cache["resim"] = resim.measure(pex_dir=_pex(), rundir=test_dir("flopcheck", "resim"), cells=_flops())
    return _cache["resim"]


def test_flop_resim_arcs_pass():
    """The separate bench re-simulates both flip-flops' CLK->Q (rise and
    fall) and RESET_B->Q arcs at typical and slow, at resim.POINTS; the
    committed files agree within the specification's tolerances and with
    its ff form."""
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
