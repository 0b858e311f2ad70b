"""Liberty: the real characterisation (once), libcheck against the committed
files, OpenSTA reading them, the separate re-simulation bench, and their
failure cases on planted copies in run/tests/liberty/ (no case
re-characterises)."""
import ast
import importlib.util
import os
import re
import shutil
from pathlib import Path

import common
import libcheck
import ngspice as ng
from helpers import (CASES, ROOT, case_dir, env_var, expect_gate_error, main_build, no_liberty_reads, path_without,
                     put_table_rows, resim_measured, resim_pex, sh, table_rows, test_dir)
from run import known_miss

import sys
sys.path.insert(0, str(ROOT / "flow" / "char"))
sys.path.insert(0, str(ROOT / "flow" / "resim"))
import characterise  # noqa: E402
import flopbench  # noqa: E402
import gridbench  # noqa: E402  (flow/resim/gridbench.py)
import latchbench  # noqa: E402
import liberty as lb  # noqa: E402
import measure as ms  # noqa: E402
import resim  # noqa: E402
import capbench  # noqa: E402  (flow/resim/capbench.py)

STAGE = 1

_cache = {}


def _spec():
    return common.spec()


def _corners():
    return ng.corners(characterised=True)


def _committed(cn):
    return ROOT / ng.corner(cn).liberty


def _char():
    """The real characterisation, once: Liberty files in run/tests/liberty/regen."""
    if "char" not in _cache:
        main_build()
        out = test_dir("liberty", "regen")
        r = characterise.characterise(out / "lib", characterise.default_jobs(), rundir=out / "run")
        _cache["char"] = r
    return _cache["char"]


def _regen_dir():
    return _char()["files"][0].parent


def _measured():
    """The re-simulation benches (point and grid), once per test run
    (helpers.resim_measured(), shared with the latch and flip-flop tests)."""
    return resim_measured()


def _copies(name):
    """Copies of the committed Liberty files in a fresh run folder."""
    d = test_dir("liberty", name)
    for c in _corners():
        shutil.copy(ROOT / c.liberty, d / Path(c.liberty).name)
    return d


def _lib_file(d, cn):
    return d / Path(ng.corner(cn).liberty).name


def _edit_value(path, cell, group_path, i, j, fn):
    """Replace values[i][j] of the table reached by group_path (e.g.
    [("pin","Y"), ("timing",None), ("cell_rise",None)]) in cell with fn(old);
    returns (old, new). Text edit: the first matching group in order."""
    text = Path(path).read_text()
    m = re.search(rf"^\s*cell \({re.escape(cell)}\) \{{", text, re.M)
    pos = m.end()
    for typ, arg in group_path:
        pat = rf"^\s*{typ} \({re.escape(arg) if arg else ''}[^)]*\) \{{"
        mm = re.compile(pat, re.M).search(text, pos)
        assert mm, (typ, arg)
        pos = mm.end()
    v = text.index("values (", pos)
    rows = list(re.finditer(r'"([^"]*)"', text[v:]))
    nums = [x.strip() for x in rows[i].group(1).split(",")]
    old = float(nums[j])
    new = fn(old)
    nums[j] = repr(new)
    a, b = v + rows[i].start(1), v + rows[i].end(1)
    Path(path).write_text(text[:a] + ", ".join(nums) + text[b:])
    return old, new


def _edit_attr(path, cell, attr, fn, pin=None, when=None):
    """Replace a simple numeric attribute of a cell (or of one of its pins,
    or of its leakage_power group with `when`) with fn(old)."""
    text = Path(path).read_text()
    m = re.search(rf"^\s*cell \({re.escape(cell)}\) \{{", text, re.M)
    pos = m.end()
    if pin:
        pos = re.compile(rf"^\s*pin \({pin}\) \{{", re.M).search(text, pos).end()
    if when:
        pos = text.index(f'when : "{when}";', pos)
        pos = text.rindex("leakage_power () {", 0, pos)
    mm = re.compile(rf"^(\s*{attr} : )([^;]+);", re.M).search(text, pos)
    old = float(mm.group(2))
    new = fn(old)
    Path(path).write_text(text[:mm.start(2)] + repr(new) + text[mm.end(2):])
    return old, new


TIMING = [("pin", "Y"), ("timing", None)]
POWER = [("pin", "Y"), ("internal_power", None)]


# ---- the real runs -----------------------------------------------------------------

def test_characterise_real_run():
    r = _char()
    for c in _corners():
        p = _regen_dir() / Path(c.liberty).name
        assert p.is_file(), p
        lib = lb.parse(p)
        assert lib.args[0] == c.library_name
    print(f"    characterisation: {r['seconds']:.1f} s on {characterise.default_jobs()} workers")


def test_libcheck_committed_vs_regenerated():
    ok, detail = libcheck.check(regen_dir=_regen_dir(), rundir=test_dir("liberty", "libcheck"))
    assert ok, detail


def test_opensta_reads_liberty():
    d = test_dir("liberty", "sta")
    for c in _corners():
        for p in (ROOT / c.liberty, _regen_dir() / Path(c.liberty).name):
            probs = libcheck.sta_read(p, d / c.name)
            assert not probs, (p, probs)


def test_resim():
    ok, detail = resim.check(measured=_measured())
    assert ok, detail


def test_liberty_contents_follow_the_spec():
    s = _spec()
    L = s["liberty"]
    import cellinfo
    sizes = cellinfo.lef_sizes()
    for c in _corners():
        lib = lb.parse(ROOT / c.liberty)
        a = lib.attrs()
        assert a["time_unit"] == L["time_unit"] and a["leakage_power_unit"] == L["leakage_unit"], a
        assert [x.args for x in lib.complexes("capacitive_load_unit")] == [["1", L["cap_unit"][1:].lower()]]
        assert float(a["nom_voltage"]) == c.vdd and float(a["nom_temperature"]) == c.temp_c
        vm = {x.args[0]: float(x.args[1]) for x in lib.complexes("voltage_map")}
        assert vm == {"VDD": c.vdd, "VSS": 0.0}, vm
        for k, want in (("input_threshold_pct_rise", L["delay_threshold_pct"]),
                        ("output_threshold_pct_fall", L["delay_threshold_pct"]),
                        ("slew_lower_threshold_pct_rise", L["slew_lower_pct"]),
                        ("slew_upper_threshold_pct_fall", L["slew_upper_pct"])):
            assert float(a[k]) == want, k
        cells = lb.cells(lib)
        import cellinfo
        flops = s["library"].get("flop_cells", [])
        want = list(s["library"]["cells"])
        assert flops and set(flops) <= set(cells), list(cells)
        assert list(cells) == want == cellinfo.liberty_cells(), list(cells)
        for name, cg in cells.items():
            w, h = sizes[name]
            assert abs(float(cg.attr("area")) - w * s["library"]["row_height_um"]) < 1e-9, name
            pg = {g.args[0]: g.attr("pg_type") for g in cg.groups("pg_pin")}
            assert pg == {"VDD": "primary_power", "VSS": "primary_ground"}, (name, pg)
            if name in s["library"]["logic_cells"]:
                t = lb.timing_of(cg, "Y", "A")
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tab = lb.table(t.group(k))
                    assert tab.index_1 == L["slew_index_ns"] and tab.index_2 == L["load_index_pf"], k
                p = lb.internal_power_of(cg, "Y", "A")
                for k in ("rise_power", "fall_power"):
                    lb.table(p.group(k))
                pa = cg.group("pin", "A").attrs()
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert float(pa[k]) > 0, k
                assert set(lb.leakage_by_state(cg)) == {"!A", "A"}
                assert cg.group("pin", "Y").attr("function") == s["library"]["functions"][name]["Y"]
            elif name in s["library"]["tie_cells"]:
                (pin, fn), = s["library"]["functions"][name].items()
                assert list(lb.pins(cg)) == [pin], (name, list(lb.pins(cg)))
                assert cg.group("pin", pin).attr("function") == fn
            elif name in s["library"]["latch_cells"]:
                e = s["library"]["latches"][name]
                assert sorted(lb.pins(cg)) == sorted(e.values()), name
                lg = cg.group("latch")
                assert lg.attrs() == {"enable": e["enable"], "data_in": e["data"]}, lg.attrs()
                assert cg.group("pin", e["output"]).attr("function") == lg.args[0] == "IQ"
                assert len(lb.leakage_by_state(cg)) == 6, name
            elif name in flops:
                e = s["library"]["flops"][name]
                assert sorted(lb.pins(cg)) == sorted(e.values()), name
                fg = cg.group("ff")
                assert fg.attrs() == {"clocked_on": e["clock"], "next_state": e["data"],
                                      "clear": "!" + e["reset_b"]}, fg.attrs()
                assert cg.group("pin", e["output"]).attr("function") == fg.args[0] == "IQ"
                assert len(lb.leakage_by_state(cg)) == 12, name
            else:
                assert not cg.groups("pin"), name
                assert cg.attr("dont_use") == "true"


def test_liberty_header_has_no_date_and_says_how_made():
    for c in _corners():
        text = (ROOT / c.liberty).read_text()
        head = text[: text.index("library (")]
        assert "flow/char/characterise.py" in head, head
        assert not re.search(r"\b(19|20)\d\d\b|\d\d:\d\d|\bdate\b|revision", head, re.I), head
        assert not re.search(r"^\s*(date|revision)\s*:", text, re.M), "date or revision attribute"
        # no machine path: neither the kit's, the flow's, the repository's nor HOME
        for v in (os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME"), str(ROOT), os.environ.get("HOME")):
            assert not v or v not in text, f"machine path {v} in {c.liberty}"


def test_liberty_writer_is_deterministic():
    r = _char()
    s = _spec()
    d = test_dir("liberty", "determ")
    for c in r["corners"]:
        a, b = d / "a.lib", d / "b.lib"
        characterise.write_liberty(a, c, s, r["data"], r["sizes"], r["ngspice"])
        characterise.write_liberty(b, c, s, r["data"], r["sizes"], r["ngspice"])
        assert a.read_bytes() == b.read_bytes()
        assert a.read_bytes() == (_regen_dir() / Path(c.liberty).name).read_bytes()


def test_cell_leakage_power_is_the_mean_of_the_states():
    """Written as the mean: not the greatest or least state (unequal states)."""
    for c in _corners():
        cg = lb.cells(lb.parse(ROOT / c.liberty))["apron_inv_1"]
        st = list(lb.leakage_by_state(cg).values())
        assert max(st) > 1.5 * min(st), st
        v = float(cg.attr("cell_leakage_power"))
        assert abs(v - sum(st) / len(st)) <= 1e-5 * v, (v, st)
    assert ms.mean([1.0, 3.0]) == 2.0 and ms.mean([3.0, 1.0]) == 2.0
    expect_gate_error(ms.mean, [])


def test_capacitance_is_the_mean_of_rise_and_fall():
    for c in _corners():
        for cell in _spec()["library"]["logic_cells"]:
            pa = lb.cells(lb.parse(ROOT / c.liberty))[cell].group("pin", "A").attrs()
            m = (float(pa["rise_capacitance"]) + float(pa["fall_capacitance"])) / 2
            assert abs(float(pa["capacitance"]) - m) <= 1e-5 * m, pa


# ---- limits and the writer's pickers ------------------------------------------------------

def test_liberty_limits_equal_the_spec():
    """default_max_transition, default_max_capacitance and every pin's
    max_transition (inputs) and max_capacitance (outputs) of the committed
    files equal the specification's [liberty] max_transition_ns and
    max_capacitance_pf, which are the greatest table indices."""
    L = _spec()["liberty"]
    assert L["slew_index_ns"] == sorted(L["slew_index_ns"]) and L["load_index_pf"] == sorted(L["load_index_pf"])
    assert (L["max_transition_ns"], L["max_capacitance_pf"]) == (L["slew_index_ns"][-1], L["load_index_pf"][-1])
    assert characterise.limits(L) == (L["max_transition_ns"], L["max_capacitance_pf"])
    for c in _corners():
        lib = lb.parse(ROOT / c.liberty)
        assert lb.limit_problems(lib, L) == [], c.name
        a = lib.attrs()
        assert float(a["default_max_transition"]) == L["max_transition_ns"], c.name
        assert float(a["default_max_capacitance"]) == L["max_capacitance_pf"], c.name
        seen = 0
        for cell in _spec()["library"]["logic_cells"]:
            cg = lb.cells(lib)[cell]
            assert float(cg.group("pin", "A").attr("max_transition")) == L["max_transition_ns"], (c.name, cell)
            assert float(cg.group("pin", "Y").attr("max_capacitance")) == L["max_capacitance_pf"], (c.name, cell)
            seen += 2
        for cell in _spec()["library"]["tie_cells"]:
            (pin, _), = _spec()["library"]["functions"][cell].items()
            cg = lb.cells(lib)[cell]
            assert float(cg.group("pin", pin).attr("max_capacitance")) == L["max_capacitance_pf"], (c.name, cell)
            seen += 1
        assert seen == 2 * len(_spec()["library"]["logic_cells"]) + len(_spec()["library"]["tie_cells"])


def test_liberty_limit_at_the_least_index_fails():
    """A copy where one pin's limit is the least table index instead of the
    greatest (min for max): the limit check names the cell and pin, per
    corner; libcheck fails on it too, naming the pin."""
    L = _spec()["liberty"]
    least_t, least_c = L["slew_index_ns"][0], L["load_index_pf"][0]
    for cn in ("typical", "slow"):
        for cell, pin, attr, least in (("apron_inv_1", "A", "max_transition", least_t),
                                       ("apron_buf_1", "A", "max_transition", least_t),
                                       ("apron_inv_1", "Y", "max_capacitance", least_c),
                                       ("apron_buf_1", "Y", "max_capacitance", least_c),
                                       ("apron_tiehi", "HI", "max_capacitance", least_c),
                                       ("apron_tielo", "LO", "max_capacitance", least_c)):
            d = _copies(f"limit_{cn}_{cell}_{pin}")
            p = _lib_file(d, cn)
            _edit_attr(p, cell, attr, lambda x: least, pin=pin)
            probs = lb.limit_problems(lb.parse(p), L)
            assert len(probs) == 1 and f"cell {cell} pin {pin}: {attr} {least!r}" in probs[0], probs
        d = _copies(f"limit_{cn}_default")
        p = _lib_file(d, cn)
        t = p.read_text()
        p.write_text(t.replace(f"  default_max_transition : {L['max_transition_ns']:g};",
                               f"  default_max_transition : {least_t:g};", 1))
        probs = lb.limit_problems(lb.parse(p), L)
        assert len(probs) == 1 and f"library {ng.corner(cn).library_name}: default_max_transition" in probs[0], probs
    d = _copies("limit_libcheck")
    _edit_attr(_lib_file(d, "typical"), "apron_inv_1", "max_transition", lambda x: least_t, pin="A")
    ok, detail = _libcheck(d)
    assert not ok and "cell(apron_inv_1)/pin(A)/max_transition" in detail, detail
    # ... and against the specification directly, naming the limit
    assert "limits: " in detail and "cell apron_inv_1 pin A: max_transition" in detail, detail
    # a tie output's limit just past the greatest index, each side
    mc = L["max_capacitance_pf"]
    for k, v in (("up", mc * 1.001), ("down", mc * 0.999)):
        d = _copies(f"limit_tie_{k}")
        _edit_attr(_lib_file(d, "slow"), "apron_tielo", "max_capacitance", lambda x: v, pin="LO")
        probs = lb.limit_problems(lb.parse(_lib_file(d, "slow")), L)
        assert len(probs) == 1 and "cell apron_tielo pin LO: max_capacitance" in probs[0], probs
        ok, detail = _libcheck(d)
        assert not ok and "cell apron_tielo pin LO: max_capacitance" in detail, detail


def _synthetic_latch(cell, cap, leak, mpw=(0.2, 0.3)):
    """Made-up latch data for write_liberty (see _synthetic_data); mpw: the
    pulse widths (ns) of writing 1 and writing 0 at every G transition."""
    import cellinfo
    import latch
    s = _spec()
    L = s["liberty"]
    n1, n2 = len(L["slew_index_ns"]), len(L["load_index_pf"])
    tabs = {k: [[1e-10] * n2 for _ in range(n1)] for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    tabs.update({k: [[1e-13] * n2 for _ in range(n1)] for k in ("rise_power", "fall_power")})
    p = latch.params(s)
    n = len(p["constraint_slew_index_ns"])
    cons = {k: {(i, j): 0.1 for i in range(n) for j in range(n)} for k in latch.KINDS if k != "mpw"}
    cons["mpw"] = {(i, v): mpw[1 - v] for i in range(n) for v in (1, 0)}
    pins = latch.pins_of(cell, s)
    return {"kind": "latch", "pins": cellinfo.signal_ports(cell), "latch_pins": pins, "dq": tabs, "gq": tabs,
            "cap_states": {pins[0]: _cap_states(cap), pins[1]: _cap_states(cap)},
            "leakage": [(st, leak[0]) for st in latch.states()],
            "constraints": cons}


def _synthetic_flop(cell, cap, leak, mpw=(0.2, 0.3), clear=(1e-10, 1e-10)):
    """Made-up flip-flop data for write_liberty (see _synthetic_data); mpw:
    the pulse widths (ns) of the two cases (v = 1, v = 0) of every pulse
    kind at every transition; clear: the clear delay (s) of the two clock
    phases [CLK = 0, CLK = 1] before flop.worst_phase."""
    import cellinfo
    import flop
    s = _spec()
    L = s["liberty"]
    n1, n2 = len(L["slew_index_ns"]), len(L["load_index_pf"])
    ckq = {k: [[1e-10] * n2 for _ in range(n1)] for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    ckq.update({k: [[1e-13] * n2 for _ in range(n1)] for k in ("rise_power", "fall_power")})
    pt = flop.worst_phase([{"cell_fall": clear[0], "fall_transition": 1e-10, "fall_power": 1e-13},
                           {"cell_fall": clear[1], "fall_transition": 1e-10, "fall_power": 1e-13}])
    clr = {k: [[pt[k]] * n2 for _ in range(n1)] for k in pt}
    p = flop.params(s)
    n = len(p["constraint_slew_index_ns"])
    cons = {k: ({(i, v): mpw[1 - v] for i in range(n) for v in (1, 0)} if k.startswith("mpw")
                else {(i, j): 0.1 for i in range(n) for j in range(n)}) for k in flop.KINDS}
    pins = flop.pins_of(cell, s)
    return {"kind": "flop", "pins": cellinfo.signal_ports(cell), "flop_pins": pins, "ckq": ckq, "clear": clr,
            "cap_states": {p_: _cap_states(cap) for p_ in pins[:3]},
            "leakage": [(st, leak[0]) for st in flop.states()],
            "constraints": cons}


def _cap_states(cap):
    """Made-up pin-capacitance figures of two states per edge whose
    greatest is cap (rise, fall) (F): the greatest last for the rising edge,
    first for the falling one (flow/char/pincap.py collect())."""
    return {"rise": [("!S", cap[0] / 2), ("S", cap[0])], "fall": [("S", cap[1]), ("!S", cap[1] / 2)]}


def _synthetic_data(cs, cap, leak):
    """Characterisation data for write_liberty with made-up figures: every
    table entry 0.1 ns or 0.1 pJ, pin A's (rise, fall) capacitance `cap` (F,
    the greater of two states, _cap_states)
    and the leakage of states A=0, A=1 `leak` (W); the latches as
    _synthetic_latch, the flip-flops as _synthetic_flop."""
    import cellinfo
    L = _spec()["liberty"]
    fns = cellinfo.functions()
    n1, n2 = len(L["slew_index_ns"]), len(L["load_index_pf"])
    data = {}
    for cell in _spec()["library"]["logic_cells"]:
        for c in cs:
            tabs = {k: [[1e-10] * n2 for _ in range(n1)] for k in
                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            tabs.update({k: [[1e-13] * n2 for _ in range(n1)] for k in ("rise_power", "fall_power")})
            data.setdefault(cell, {})[c.name] = {
                "pins": cellinfo.signal_ports(cell), "functions": fns[cell],
                "arcs": [(a, tabs) for a in characterise.arcs(cell, ["A"], fns[cell])],
                "cap_states": {"A": _cap_states(cap)}, "leakage": [({"A": 0}, leak[0]), ({"A": 1}, leak[1])]}
    for cell in _spec()["library"]["tie_cells"]:
        for c in cs:
            data.setdefault(cell, {})[c.name] = {"pins": cellinfo.signal_ports(cell), "functions": fns[cell],
                                                 "leakage": [({}, leak[0])]}
    for cell in _spec()["library"]["latch_cells"]:
        for c in cs:
            data.setdefault(cell, {})[c.name] = _synthetic_latch(cell, cap, leak)
    for cell in _spec()["library"].get("flop_cells", []):
        for c in cs:
            data.setdefault(cell, {})[c.name] = _synthetic_flop(cell, cap, leak)
    return data


def test_writer_pickers_on_unequal_inputs_both_orders():
    """Every value the writer picks or combines, on unequal inputs in both
    orders: the limits (greatest table index), capacitance (mean of rise and
    fall) and cell_leakage_power (mean of the states); and the writer fails
    when the specification's limit is not the greatest index."""
    import copy
    import cellinfo
    assert characterise.greatest([0.05, 2.0]) == 2.0 and characterise.greatest([2.0, 0.05]) == 2.0
    assert characterise.greatest([0.002, 0.2, 0.03]) == 0.2 and characterise.greatest([0.2, 0.002]) == 0.2
    expect_gate_error(characterise.greatest, [])
    s = _spec()
    c = ng.corner("typical")
    sizes = cellinfo.lef_sizes()
    d = test_dir("liberty", "writer_orders")
    for k, (cap, leak) in enumerate((((1e-15, 3e-15), (1e-12, 3e-12)), ((3e-15, 1e-15), (3e-12, 1e-12)))):
        p = d / f"w{k}.lib"
        characterise.write_liberty(p, c, s, _synthetic_data([c], cap, leak), sizes, "ngspice-test")
        lib = lb.parse(p)
        assert lb.limit_problems(lib, s["liberty"]) == []
        for cell in s["library"]["logic_cells"]:
            cg = lb.cells(lib)[cell]
            pa = cg.group("pin", "A").attrs()
            assert float(pa["capacitance"]) == 0.002, (k, pa)
            assert (float(pa["rise_capacitance"]), float(pa["fall_capacitance"])) == (round(cap[0] * 1e12, 9),
                                                                                      round(cap[1] * 1e12, 9))
            assert float(cg.attr("cell_leakage_power")) == 2.0, k
            st = lb.leakage_by_state(cg)
            assert st == {"!A": round(leak[0] * 1e12, 9), "A": round(leak[1] * 1e12, 9)}, st
    data = _synthetic_data([c], (1e-15, 1e-15), (1e-12, 1e-12))
    for key, bad, want in (("max_transition_ns", s["liberty"]["slew_index_ns"][0], "max_transition_ns = 0.05 is not"),
                           ("max_capacitance_pf", s["liberty"]["load_index_pf"][0], "max_capacitance_pf = 0.002 is not"),
                           ("max_transition_ns", None, "max_transition_ns missing"),
                           ("slew_index_ns", list(reversed(s["liberty"]["slew_index_ns"])), "does not increase")):
        s2 = copy.deepcopy(s)
        if bad is None:
            del s2["liberty"][key]
        else:
            s2["liberty"][key] = bad
        msg = expect_gate_error(characterise.write_liberty, d / "bad.lib", c, s2, data, sizes, "ngspice-test")
        assert want in msg, (key, msg)
        assert not (d / "bad.lib").exists()


# ---- tie cells ----------------------------------------------------------------------------

def _ties():
    return list(_spec()["library"]["tie_cells"])


def _tie_pin(cell):
    (pin, fn), = _spec()["library"]["functions"][cell].items()
    return pin, fn


def test_tie_cells_in_liberty():
    """Each tie cell at each corner, read from the committed files: the
    output pin alone, with the specification's constant function, its
    max_capacitance and its related power and ground pins; no timing or
    internal_power group; one leakage_power group, without `when`, whose
    value equals cell_leakage_power and is 0: every device of these tie
    cells sits at zero bias with the output unloaded, and the bench's
    current is below spec [tolerance] leakage_floor_a."""
    L = _spec()["liberty"]
    assert _ties() == ["apron_tiehi", "apron_tielo"], _ties()
    for c in _corners():
        cells = lb.cells(lb.parse(ROOT / c.liberty))
        for cell in _ties():
            cg = cells[cell]
            pin, fn = _tie_pin(cell)
            assert list(lb.pins(cg)) == [pin], (c.name, cell)
            a = cg.group("pin", pin).attrs()
            assert a["direction"] == "output" and a["function"] == fn, (c.name, cell, a)
            assert float(a["max_capacitance"]) == L["max_capacitance_pf"], (c.name, cell, a)
            assert (a["related_power_pin"], a["related_ground_pin"]) == ("VDD", "VSS"), a
            g = cg.group("pin", pin)
            assert not g.groups("timing") and not g.groups("internal_power"), (c.name, cell)
            lg = cg.groups("leakage_power")
            assert len(lg) == 1 and "when" not in lg[0].attrs(), (c.name, cell, lg)
            assert lg[0].attrs()["related_pg_pin"] == "VDD"
            v = float(lg[0].attr("value"))
            assert v == 0.0 and float(cg.attr("cell_leakage_power")) == v, (c.name, cell, v)
            assert "dont_use" not in cg.attrs(), (c.name, cell)


def test_tie_writer_refuses_a_wrong_tie():
    """write_liberty cannot run, naming the tie cell, on data where the tie
    cell has an input pin, a function that is not a constant, two leakage
    states, or no data at all; no file is written. The same data with the
    tie cell as it should be are written."""
    import copy
    import cellinfo
    s = _spec()
    c = ng.corner("typical")
    sizes = cellinfo.lef_sizes()
    d = test_dir("liberty", "tie_writer")
    good = _synthetic_data([c], (1e-15, 1e-15), (1e-12, 1e-12))
    characterise.write_liberty(d / "ok.lib", c, s, good, sizes, "ngspice-test")
    lib = lb.parse(d / "ok.lib")
    assert [g.args[0] for g in lib.groups("cell")] == cellinfo.liberty_cells()
    assert lb.cells(lib)["apron_tiehi"].group("pin", "HI").attr("function") == "1"
    edits = {
        "input": (lambda x: x["apron_tiehi"]["typical"].update(pins=[("HI", "output"), ("A", "input")]),
                  "apron_tiehi: a tie cell has one output and no input"),
        "function": (lambda x: x["apron_tielo"]["typical"].update(functions={"LO": "!LO"}),
                     "apron_tielo: pin LO has function '!LO', not the constant 0 or 1"),
        "states": (lambda x: x["apron_tiehi"]["typical"].update(leakage=[({}, 1e-12), ({}, 2e-12)]),
                   "apron_tiehi: a tie cell has one leakage state"),
        "absent": (lambda x: x.pop("apron_tielo"), "apron_tielo: no characterisation data at corner typical"),
    }
    for name, (fn, want) in edits.items():
        bad = copy.deepcopy(good)
        fn(bad)
        out = d / f"{name}.lib"
        msg = expect_gate_error(characterise.write_liberty, out, c, s, bad, sizes, "ngspice-test")
        assert want in msg, (name, msg)
        assert not out.exists(), name


def test_characterise_refuses_a_wrong_tie_function():
    """The operating point of each extracted tie cell at its own function
    gives one leakage state; with the other constant as its function the
    characteriser cannot run, naming the cell and the pin (the layout
    against the intended logic)."""
    _char()
    d = test_dir("liberty", "wrongtie")
    c = ng.corner("typical")
    import pex
    margin = _spec()["tolerance"]["output_level_margin_v"]
    for cell in _ties():
        pin, fn = _tie_pin(cell)
        net = pex.extract(f"tb_{cell}", outdir=d / "pex" / cell)
        ports = pex.subckt_ports(net, f"tb_{cell}")
        key, out = characterise.run_leak((cell, c, net, ports, [], [pin], {pin: fn}, margin, d / cell / "ok"))
        assert key == (cell, "typical") and len(out) == 1 and out[0] == ({}, 0.0), out
        # the raw current is the solver's residue, far below the floor
        raw = ng.read_raw(d / cell / "ok" / "leak.raw")
        assert abs(float(ng.vec(raw, "i(vdd0)")[0])) < 0.1 * characterise.leakage_floor(), cell
        other = "0" if fn == "1" else "1"
        msg = expect_gate_error(characterise.run_leak,
                                (cell, c, net, ports, [], [pin], {pin: other}, margin, d / cell / "bad"))
        assert cell in msg and f"{pin} at" in msg, msg


def test_libcheck_cell_set_is_the_spec():
    """The committed files hold the specification's cells, the latch cells
    and the flip-flops included, in its order. A copy without apron_latq_1,
    one without apron_tiehi, one without apron_dice_dfrq_1, and one with
    the two tie cells in the other order: cell_set_problems names the cell,
    and libcheck fails naming it."""
    import cellinfo
    want = cellinfo.liberty_cells()
    s = _spec()
    flops = s["library"].get("flop_cells", [])
    assert flops and want == list(s["library"]["cells"])
    assert set(s["library"]["latch_cells"]) <= set(want) and set(flops) <= set(want)
    for c in _corners():
        assert libcheck.cell_set_problems(lb.parse(ROOT / c.liberty), ROOT / c.liberty) == []

    def group(text, cell):
        a = text.index(f"  cell ({cell}) {{")
        b = text.index("\n  cell (", a + 1)
        return a, b

    def drop(cell):
        def fn(text):
            a, b = group(text, cell)
            return text[:a] + text[b + 1:]
        return fn

    def swap_ties(text):
        a, b = group(text, "apron_tiehi")
        a2, b2 = group(text, "apron_tielo")
        assert b + 1 == a2
        return text[:a] + text[a2:b2 + 1] + text[a:b + 1] + text[b2 + 1:]

    for name, fn, words in (("nolatch", drop("apron_latq_1"), ("cell apron_latq_1 missing",)),
                            ("notie", drop("apron_tiehi"), ("cell apron_tiehi missing",)),
                            ("noflop", drop("apron_dice_dfrq_1"), ("cell apron_dice_dfrq_1 missing",)),
                            ("order", swap_ties, ("cells in the order",))):
        d = _copies(f"cellset_{name}")
        p = _lib_file(d, "typical")
        p.write_text(fn(p.read_text()))
        probs = libcheck.cell_set_problems(lb.parse(p), p)
        assert probs and all(w in " ".join(probs) for w in words), (name, probs)
        ok, detail = _libcheck(d)
        assert not ok and all(w in detail for w in words), (name, detail)
        if name != "order":
            assert "OpenSTA sees cells" in detail, (name, detail)


def test_libcheck_tie_leakage_not_zero_fails():
    """A tie cell's leakage (the group's value, and separately
    cell_leakage_power) written as 1e-6 pW where the regenerated file has
    0 fails naming the cell (no absolute term for leakage); 0 passes."""
    for cn in ("typical", "slow"):
        for cell in _ties():
            for attr in ("value", "cell_leakage_power"):
                d = _copies(f"tieleak_{cn}_{cell}_{attr}")
                old, _ = _edit_attr(_lib_file(d, cn), cell, attr, lambda x: 1e-6)
                assert old == 0.0, (cn, cell, attr, old)
                ok, detail = _libcheck(d)
                assert not ok and f"cell({cell})" in detail and attr in detail, (cn, cell, attr, detail)
    d = _copies("tieleak_zero")
    _edit_attr(_lib_file(d, "typical"), "apron_tielo", "value", lambda x: 0.0)
    ok, detail = _libcheck(d)
    assert ok, detail


def test_leakage_floor_just_past_each_side():
    """The characteriser's and the bench's leakage floor (spec [tolerance]
    leakage_floor_a): a current drawn from VDD 1 % below the floor is 0, 1 %
    above it is kept; a current back into VDD 1 % below the floor is 0, 1 %
    above it cannot be a leakage (cannot run, naming where)."""
    f = _spec()["tolerance"]["leakage_floor_a"]
    assert characterise.leakage_floor() == f == resim.leakage_floor()
    for fn in (characterise.resolved_current, resim.resolved):
        assert fn(0.99 * f, f, "x") == 0.0 and fn(-0.99 * f, f, "x") == 0.0
        assert fn(1.01 * f, f, "x") == 1.01 * f
        msg = expect_gate_error(fn, -1.01 * f, f, "apron_tielo typical")
        assert "apron_tielo typical" in msg and "back into VDD" in msg, msg
    # the inverter's least state leakage is far above the floor
    for c in _corners():
        st = lb.leakage_by_state(lb.cells(lb.parse(ROOT / c.liberty))["apron_inv_1"])
        assert min(st.values()) * 1e-12 / c.vdd > 100 * f, (c.name, st)


def _tie_key(cn, cell):
    return (cn, cell, resim.TIE_POINT)


def test_resim_tie_benches_come_from_the_spec():
    """Every tie cell has one bench per corner, whose expectation is the
    specification's (output pin and constant), and whose figures agree with
    the committed files; the bench code reads no Liberty file."""
    import inspect
    meas = _measured()
    for cn in ("typical", "slow"):
        for cell in _ties():
            r = meas[_tie_key(cn, cell)]
            pin, fn = _tie_pin(cell)
            assert (r["kind"], r["out"], r["function"], r["level"]) == ("tie", pin, fn, int(fn)), r
            b = resim.figures(r)
            assert abs(b["vout"] - int(fn) * r["vdd"]) < _spec()["tolerance"]["output_level_margin_v"], b
            assert b["leakage"] == 0.0 and abs(r["m"]["is_t"]) < 0.1 * resim.leakage_floor(), (b, r["m"])
            probs, _ = resim.judge(_committed(cn), cell, r, cn)
            assert probs == [], probs
    assert resim.expected("apron_tiehi")["level"] == 1 and resim.expected("apron_tielo")["level"] == 0
    msg = expect_gate_error(resim.expected, "apron_tiehi", {"apron_tiehi": {"HI": "A"}})
    assert "names ['A']" in msg, msg
    msg = expect_gate_error(resim.expected, "apron_tielo", {"apron_tielo": {"X": "0"}})
    assert "outputs" in msg, msg
    src = inspect.getsource(resim.fill_tie_bench) + resim.TIE_BENCH.read_text()
    assert "lb." not in src and "parse" not in src and ".lib\n" not in src.replace("cornerMOShv.lib", ""), src
    # a result without one tie bench cannot decide
    part = dict(meas)
    part.pop(_tie_key("typical", "apron_tielo"))
    msg = expect_gate_error(resim.check, measured=part)
    assert "no bench result for 1 of" in msg and "apron_tielo" in msg, msg


def test_resim_tie_leakage_against_the_bench():
    """A tie cell's Liberty leakage (the group's value, and separately
    cell_leakage_power) written as 1e-6 pW where the bench gives 0 fails,
    naming the cell, corner and entry; and the bench side of the floor: a
    settled bench current drawn from VDD 1 % above leakage_floor_a fails
    against the committed 0, 1 % below passes; one back into VDD 1 % above
    the floor cannot be judged."""
    meas = _measured()
    f = resim.leakage_floor()
    for cn in ("typical", "slow"):
        for cell in _ties():
            for attr, name in (("value", f"{cell} {cn} leakage_power: Liberty"),
                               ("cell_leakage_power", f"{cell} {cn} cell_leakage_power: Liberty")):
                d = _copies(f"rtie_{cn}_{cell}_{attr}")
                _edit_attr(_lib_file(d, cn), cell, attr, lambda x: 1e-6)
                ok, detail = resim.check(lib_dir=d, measured=meas)
                assert not ok and detail.startswith("1 difference: ") and name in detail, detail
            key = _tie_key(cn, cell)
            r = meas[key]
            for is_t, expect in ((-1.01 * f, False), (-0.99 * f, True), (0.99 * f, True)):
                m2 = {**meas, key: dict(r, m=dict(r["m"], is_t=is_t))}
                ok, detail = resim.check(measured=m2)
                assert ok == expect, (cn, cell, is_t, detail)
                if not expect:
                    assert f"{cell} {cn} leakage_power: Liberty 0, bench" in detail, detail
            m2 = {**meas, key: dict(r, m=dict(r["m"], is_t=1.01 * f))}
            msg = expect_gate_error(resim.check, measured=m2)
            assert "back into VDD" in msg, msg


def test_resim_tie_contents_against_the_spec():
    """What a tie cell's Liberty group says against the specification and
    the CDL, each planted alone in a copy and named: the other constant as
    function, a function naming a pin, the output's direction, a timing
    group, a `when` on the leakage group, two leakage groups, none. A
    missing cell_leakage_power or cell cannot be judged."""
    meas = _measured()
    timing = ('      timing () {\n        related_pin : "HI";\n        timing_type : combinational;\n'
              '      }\n')

    def in_cell(text, cell, old, new):
        a = text.index(f"  cell ({cell}) {{")
        k = text.index(old, a)
        return text[:k] + new + text[k + len(old):]

    cases = [
        ("typical", "apron_tiehi", lambda t: in_cell(t, "apron_tiehi", 'function : "1";', 'function : "0";'),
         "apron_tiehi typical pin HI: function '0' gives 0, the specification's function '1' gives 1"),
        ("slow", "apron_tielo", lambda t: in_cell(t, "apron_tielo", 'function : "0";', 'function : "1";'),
         "apron_tielo slow pin LO: function '1' gives 1, the specification's function '0' gives 0"),
        ("typical", "apron_tielo", lambda t: in_cell(t, "apron_tielo", 'function : "0";', 'function : "!LO";'),
         "apron_tielo typical pin LO: function '!LO' names ['LO']"),
        ("slow", "apron_tiehi", lambda t: in_cell(t, "apron_tiehi", "direction : output;", "direction : input;"),
         "apron_tiehi slow: pins {'HI': 'input'}"),
        ("typical", "apron_tiehi", lambda t: in_cell(t, "apron_tiehi", "      max_capacitance : 0.2;\n",
                                                     "      max_capacitance : 0.2;\n" + timing),
         "apron_tiehi typical pin HI: 1 timing group, a tie cell has no arc"),
        ("slow", "apron_tielo", lambda t: in_cell(t, "apron_tielo", '      related_pg_pin : "VDD";\n',
                                                  '      related_pg_pin : "VDD";\n      when : "1";\n'),
         "apron_tielo slow leakage_power: when '1', a tie cell has one state"),
        ("typical", "apron_tielo", lambda t: in_cell(t, "apron_tielo", "    leakage_power () {",
                                                     '    leakage_power () {\n      value : 1;\n'
                                                     '      related_pg_pin : "VDD";\n    }\n    leakage_power () {'),
         "apron_tielo typical: 2 leakage_power groups"),
        ("slow", "apron_tiehi", lambda t: re.sub(r'(cell \(apron_tiehi\) \{.*?)    leakage_power \(\) \{\n'
                                                 r'      value : [^;]+;\n      related_pg_pin : "VDD";\n    \}\n',
                                                 r"\1", t, count=1, flags=re.S),
         "apron_tiehi slow: 0 leakage_power groups"),
    ]
    for k, (cn, cell, fn, want) in enumerate(cases):
        d = _copies(f"tiespec_{k}")
        p = _lib_file(d, cn)
        t0 = p.read_text()
        t1 = fn(t0)
        assert t1 != t0, want
        p.write_text(t1)
        ok, detail = resim.check(lib_dir=d, measured=meas)
        assert not ok and detail.startswith("1 difference: ") and want in detail, (want, detail)
    d = _copies("tie_nocleak")
    p = _lib_file(d, "typical")
    t0 = p.read_text()
    a = t0.index("  cell (apron_tielo) {")
    k = t0.index("    cell_leakage_power : ", a)
    p.write_text(t0[:k] + t0[t0.index("\n", k) + 1:])
    msg = expect_gate_error(resim.check, lib_dir=d, measured=meas)
    assert "apron_tielo: no cell_leakage_power" in msg, msg
    d = _copies("tie_nocell")
    p = _lib_file(d, "slow")
    t0 = p.read_text()
    a = t0.index("  cell (apron_tiehi) {")
    p.write_text(t0[:a] + t0[t0.index("\n  cell (", a + 1) + 1:])
    msg = expect_gate_error(resim.check, lib_dir=d, measured=meas)
    assert "cell apron_tiehi missing" in msg, msg


def test_resim_tie_output_level_just_past_the_margin():
    """The tie bench's output level against the specification's constant:
    a result whose output sits the margin x 1.01 from its level fails,
    naming the cell and output; x 0.99 passes. A specification that gives
    the tie-high the constant 0 fails on the bench level and on the
    Liberty function."""
    meas = _measured()
    margin = _spec()["tolerance"]["output_level_margin_v"]
    for cn in ("typical", "slow"):
        for cell in _ties():
            r = meas[_tie_key(cn, cell)]
            pin, fn = _tie_pin(cell)
            lvl = int(fn) * r["vdd"]
            towards = -1 if fn == "1" else 1
            for f, expect in ((1.01, False), (0.99, True)):
                r2 = dict(r, m=dict(r["m"], vout_t=lvl + towards * margin * f))
                probs, _ = resim.judge(_committed(cn), cell, r2, cn)
                assert (probs == []) == expect, (cn, cell, f, probs)
                if not expect:
                    assert probs == [f"{cell} {cn}: the bench output {pin} is {lvl + towards * margin * f:.3f} V, "
                                     f"the specification's function {fn!r} says {lvl:g} V"], probs
    r = meas[_tie_key("typical", "apron_tiehi")]
    probs, _ = resim.judge(_committed("typical"), "apron_tiehi", dict(r, function="0", level=0), "typical")
    assert len(probs) == 2 and "the bench output HI" in probs[0] and "pin HI: function '1' gives 1" in probs[1], probs


# ---- measurement functions of the characteriser (synthetic waveforms) ---------------------

def test_measure_edge_times_on_known_waveforms():
    import numpy as np
    t = np.linspace(0, 10e-9, 10001)
    vdd = 3.0
    vin = np.clip((t - 1e-9) / 1e-9, 0, 1) * vdd             # rises 1..2 ns
    vout = vdd - np.clip((t - 1.7e-9) / 2e-9, 0, 1) * vdd     # falls 1.7..3.7 ns
    d, tt = ms.edge_times(t, vin, vout, vdd, 0.5e-9, 9e-9, True, False, 50, 20, 80)
    assert abs(d - (2.7e-9 - 1.5e-9)) < 1e-12, d
    assert abs(tt - 0.6 * 2e-9) < 1e-12, tt
    # the wrong direction finds no crossing
    expect_gate_error(ms.edge_times, t, vin, vout, vdd, 0.5e-9, 9e-9, True, True, 50, 20, 80)
    # the other order: input falling, output rising (the transition is the
    # distance between the two crossings whichever comes first)
    d, tt = ms.edge_times(t, vdd - vin, vdd - vout, vdd, 0.5e-9, 9e-9, False, True, 50, 20, 80)
    assert abs(d - (2.7e-9 - 1.5e-9)) < 1e-12, d
    assert abs(tt - 0.6 * 2e-9) < 1e-12, tt
    assert abs(ms.integral(t, np.ones_like(t), 1e-9, 3e-9) - 2e-9) < 1e-15
    expect_gate_error(ms.integral, t, np.ones_like(t), 1e-9, 11e-9)


def test_characterise_fails_without_ngspice_or_netlist():
    d = test_dir("liberty", "charfail")
    with env_var("PATH", path_without("ngspice")):
        expect_gate_error(characterise.characterise, d / "out", 1, rundir=d / "run", missing_tool="ngspice")
    expect_gate_error(characterise.characterise, d / "out", 1, pex_dir=d / "nopex", rundir=d / "run2")


def test_characterise_refuses_a_wrong_function():
    """A function that does not match the extracted layout fails (the
    characteriser checks each state's output against the function)."""
    r = _char()  # noqa: F841  (netlists extracted there)
    d = test_dir("liberty", "wrongfn")
    c = ng.corner("typical")
    import cellinfo
    import pex
    net = pex.extract("tb_apron_inv_1", outdir=d / "pex")
    ports = pex.subckt_ports(net, "tb_apron_inv_1")
    job = ("apron_inv_1", c, net, ports, ["A"], ["Y"], {"Y": "A"}, 0.1, d / "leak")
    msg = expect_gate_error(characterise.run_leak, job)
    # the fault named: the cell, the corner, the state and the output against the function
    assert msg.startswith("apron_inv_1 typical: state ") and "Y at " in msg and ", expected " in msg, msg
    assert cellinfo.functions()["apron_inv_1"] == {"Y": "!A"}


# ---- libcheck: damaged and planted inputs -------------------------------------------------

def _libcheck(d, rundir_name="run"):
    return libcheck.check(d, _regen_dir(), rundir=test_dir("liberty", "lc_" + d.name + "_" + rundir_name))


def test_libcheck_missing_truncated_garbled_files_fail():
    """A missing, truncated, garbled or empty file, committed or regenerated,
    cannot be compared: the gate cannot run (never a judged verdict)."""
    d = _copies("missing")
    _lib_file(d, "slow").unlink()
    msg = expect_gate_error(_libcheck, d)
    assert "missing" in msg and "apron_slow_3p00V_125C.lib" in msg, msg
    d = _copies("truncated")
    p = _lib_file(d, "typical")
    p.write_text(p.read_text()[: len(p.read_text()) // 2])
    assert "apron_typ_3p30V_25C.lib" in expect_gate_error(_libcheck, d)
    d = _copies("garbled")
    p = _lib_file(d, "typical")
    t = p.read_text()
    p.write_text(t[:5000] + "}}} garbage {{ ;;" + t[5000:])
    assert "apron_typ_3p30V_25C.lib" in expect_gate_error(_libcheck, d)
    d = _copies("empty")
    _lib_file(d, "typical").write_text("")
    assert "empty" in expect_gate_error(_libcheck, d)
    # a regenerated file missing
    msg = expect_gate_error(libcheck.check, _copies("noregen"), test_dir("liberty", "noregen_dir"),
                            rundir=test_dir("liberty", "lc_noregen"))
    assert "regenerated" in msg, msg


def test_libcheck_fails_without_sta():
    d = _copies("nosta")
    with env_var("PATH", path_without("sta")):
        msg = expect_gate_error(_libcheck, d, missing_tool="sta")
    assert "'sta' is not on PATH" in msg, msg


def test_opensta_warning_fails():
    """A table whose values do not match its index (OpenSTA warns and exits 0)."""
    d = _copies("stawarn")
    p = _lib_file(d, "typical")
    t = p.read_text()
    k = t.index('index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");', t.index("cell_rise (", t.index("cell (apron_inv_1)")))
    t2 = t[:k] + 'index_2 ("0.002, 0.01, 0.03, 0.08");' + t[k + len('index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");'):]
    assert t2 != t
    p.write_text(t2)
    probs = libcheck.sta_read(p, d / "sta")
    assert any("Warning" in x for x in probs), probs


def test_libcheck_time_figure_just_past_1_percent_each_side():
    """A delay far above 0.5 ps / 1 %: 1.1 % off fails (above and below),
    0.9 % passes; only one corner changed while the other is exact."""
    i, j = 4, 4
    for cn in ("typical", "slow"):
        for f, expect in ((1.011, False), (0.989, False), (1.009, True), (0.991, True)):
            d = _copies(f"time_{cn}_{f}")
            old, _ = _edit_value(_lib_file(d, cn), "apron_inv_1", TIMING + [("cell_rise", None)], i, j, lambda x: x * f)
            assert old * 0.01 > 0.0005 * 2, old
            ok, detail = _libcheck(d)
            assert ok == expect, (cn, f, detail)
            if not expect:
                assert f"{cn}:" in detail and "values[4][4]" in detail, detail


def test_libcheck_time_figure_absolute_term():
    """A transition below 50 ps: 0.45 ps off (over 1 %) passes by the 0.5 ps
    term, 0.55 ps off fails; the same on the slow corner only."""
    for cn in ("typical", "slow"):
        for dv, expect in ((0.00045, True), (-0.00045, True), (0.00055, False), (-0.00055, False)):
            d = _copies(f"abs_{cn}_{dv}")
            old, _ = _edit_value(_lib_file(d, cn), "apron_inv_1", TIMING + [("fall_transition", None)], 0, 0,
                                 lambda x: x + dv)
            assert abs(dv) > 0.01 * old, (old, dv)
            ok, detail = _libcheck(d)
            assert ok == expect, (cn, dv, old, detail)


def test_libcheck_non_time_figures_relative_only():
    """Capacitance, leakage and energy: 1.1 % off fails both ways, 0.9 %
    passes; an absolute change below 0.5e-3 that is over 1 % fails (no
    absolute term for non-time figures)."""
    cases = [
        ("cap", lambda p, f: _edit_attr(p, "apron_inv_1", "rise_capacitance", f, pin="A")),
        ("leak", lambda p, f: _edit_attr(p, "apron_buf_1", "value", f, when="!A")),
        ("cleak", lambda p, f: _edit_attr(p, "apron_inv_1", "cell_leakage_power", f)),
        ("power", lambda p, f: _edit_value(p, "apron_buf_1", POWER + [("rise_power", None)], 2, 2, f)),
    ]
    for name, edit in cases:
        for cn in ("typical", "slow"):
            for k, expect in ((1.011, False), (0.989, False), (1.009, True), (0.991, True)):
                d = _copies(f"nt_{name}_{cn}_{k}")
                edit(_lib_file(d, cn), lambda x: x * k)
                ok, detail = _libcheck(d)
                assert ok == expect, (name, cn, k, detail)
    d = _copies("nt_cap_abs")
    old, new = _edit_attr(_lib_file(d, "typical"), "apron_inv_1", "capacitance", lambda x: x + 0.0002, pin="A")
    assert new - old < 0.0005 and new - old > 0.01 * old
    ok, detail = _libcheck(d)
    assert not ok, detail


def test_libcheck_within_rule_unit():
    rel, ab = 0.01, 0.0005
    w = libcheck.within
    assert w(1.0099, 1.0, True, rel, ab) and not w(1.0101, 1.0, True, rel, ab)
    assert w(0.9901, 1.0, False, rel, ab) and not w(0.9899, 1.0, False, rel, ab)
    assert w(0.0204, 0.02, True, rel, ab) and not w(0.0204, 0.02, False, rel, ab)
    assert not w(0.0206, 0.02, True, rel, ab)
    assert w(0.0, 0.0, False, rel, ab) and not w(1e-30, 0.0, False, rel, ab)


def test_libcheck_structural_differences_fail():
    def strip_group(text, header):
        a = text.index(header)
        depth, k = 0, text.index("{", a)
        while True:
            if text[k] == "{":
                depth += 1
            elif text[k] == "}":
                depth -= 1
                if depth == 0:
                    break
            k += 1
        line_start = text.rindex("\n", 0, a) + 1
        return text[:line_start] + text[k + 2:]

    def first_in_cell(text, cell, header):
        c = text.index(f"cell ({cell})")
        return text.index(header, c)

    edits = {
        "no_cell": lambda t: strip_group(t, "  cell (apron_fill_4)"),
        "no_arc": lambda t: t[:first_in_cell(t, "apron_buf_1", "      timing () {")]
        + t[first_in_cell(t, "apron_buf_1", "      internal_power () {"):],
        "no_pin": lambda t: t.replace("    pin (A) {", "    pin (B) {", 1),
        "index": lambda t: t[:first_in_cell(t, "apron_inv_1", 'index_1 ("0.05')] + 'index_1 ("0.06'
        + t[first_in_cell(t, "apron_inv_1", 'index_1 ("0.05') + len('index_1 ("0.05'):],
        "sense": lambda t: t.replace("timing_sense : negative_unate;", "timing_sense : positive_unate;", 1),
        "function": lambda t: t.replace('function : "!A";', 'function : "A";', 1),
        "extra_attr": lambda t: t.replace("    dont_use : true;", "    dont_use : true;\n    is_level_shifter : true;", 1),
        "no_leak_state": lambda t: strip_group(t, "    leakage_power () {"),
        "table_size": lambda t: re.sub(r'("[-0-9.e]+(?:, [-0-9.e]+){4})", \\\n(\s*)"([-0-9.e]+(?:, [-0-9.e]+){4})"',
                                       r'\1", \\\n\2"\3, 0.5"', t, count=1),
    }
    for name, fn in edits.items():
        d = _copies(f"struct_{name}")
        p = _lib_file(d, "typical")
        t = p.read_text()
        t2 = fn(t)
        assert t2 != t, name
        p.write_text(t2)
        if name == "no_pin":
            # OpenSTA crashes on the copy (a `when` names the vanished pin):
            # the gate cannot run, and its message keeps the judged difference.
            msg = expect_gate_error(_libcheck, d)
            assert "structure" in msg and "pin" in msg, msg
            continue
        ok, detail = _libcheck(d)
        assert not ok and "structure" in detail, (name, detail)


def test_liberty_delay_halved_fails_libcheck_and_resim():
    spec_ = importlib.util.spec_from_file_location("halve_delay", CASES / "liberty" / "halve_delay.py")
    m = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(m)
    first = (CASES / "liberty" / "halve_delay.py").read_text().splitlines()[0]
    assert first.startswith("#") and "DELIBERATE TEST FAULT" in first, first
    # against the committed files (the damage list's form) ...
    assert not m.run_case(test_dir("liberty", "halved_committed"))
    # ... and against the fresh regeneration
    assert not m.run_case(test_dir("liberty", "halved_regen"), regen_dir=_regen_dir())
    # the halved point is the typical corner's re-simulation point
    assert resim.POINTS["typical"][0] == (0, 4)
    d = _copies("halved_resim")
    p = _lib_file(d, "typical")
    p.write_text(m.halve(p.read_text()))
    ok, detail = resim.check(lib_dir=d, measured=_measured())
    assert not ok and "apron_inv_1 typical arc A->Y cell_rise" in detail, detail


# ---- resim: planted copies ------------------------------------------------------------

RESIM_TABLES = [("cell_rise", TIMING), ("cell_fall", TIMING), ("rise_transition", TIMING),
                ("fall_transition", TIMING), ("rise_power", POWER), ("fall_power", POWER)]
RESIM_ATTRS = [("rise_capacitance", {"pin": "A"}), ("fall_capacitance", {"pin": "A"}),
               ("capacitance", {"pin": "A"}), ("value", {"when": "A"}), ("value", {"when": "!A"}),
               ("cell_leakage_power", {})]


def _attr_name(cell, cn, attr, where):
    """How resim names an attribute entry in its verdict."""
    if "pin" in where:
        return f"{cell} {cn} pin {where['pin']} {attr}"
    if "when" in where:
        return f"{cell} {cn} leakage_power when {where['when']} at"
    return f"{cell} {cn} {attr}"


def _resim_plant(name, cn, cell, what, fn, point=None):
    d = _copies(name)
    p = _lib_file(d, cn)
    i, j = point or resim.POINTS[cn][0]
    if isinstance(what, tuple) and what[0] == "table":
        _edit_value(p, cell, what[2] + [(what[1], None)], i, j, fn)
    else:
        _edit_attr(p, cell, what[1], fn, **what[2])
    return d


def test_resim_factor_two_on_every_entry_type():
    """Each entry type doubled and halved at the bench's point, per cell and
    corner; the verdict names the cell, corner and arc, pin or state."""
    meas = _measured()
    for cn in ("typical", "slow"):
        for cell in _spec()["library"]["logic_cells"]:
            for f in (2.0, 0.5):
                for tab, path in RESIM_TABLES:
                    d = _resim_plant(f"r2_{cn}_{cell}_{tab}_{f}", cn, cell, ("table", tab, path), lambda x: x * f)
                    ok, detail = resim.check(lib_dir=d, measured=meas)
                    assert not ok and f"{cell} {cn} arc A->Y {tab} at" in detail, (cn, cell, tab, f, detail)
                for attr, where in RESIM_ATTRS:
                    d = _resim_plant(f"r2_{cn}_{cell}_{attr}_{where}_{f}".replace("!", "n"), cn, cell,
                                     ("attr", attr, where), lambda x: x * f)
                    ok, detail = resim.check(lib_dir=d, measured=meas)
                    assert not ok and _attr_name(cell, cn, attr, where) in detail, (cn, cell, attr, where, f, detail)


def test_resim_every_point_catches_a_doubled_delay():
    meas = _measured()
    import verilog
    assert verilog.POINT in resim.POINTS["typical"], "the Verilog models' table point is not re-simulated"
    for cn, pts in resim.POINTS.items():
        for pt in pts:
            assert any(k == (cn, "apron_inv_1", pt) for k in meas), (cn, pt)
            for tab in ("cell_rise", "cell_fall"):
                d = _resim_plant(f"rp_{cn}_{pt[0]}{pt[1]}_{tab}", cn, "apron_inv_1", ("table", tab, TIMING),
                                 lambda x: 2 * x, point=pt)
                ok, detail = resim.check(lib_dir=d, measured=meas)
                assert not ok and "index_1[{}] x index_2[{}]".format(*pt) in detail, (cn, pt, detail)


def test_resim_tolerance_just_past_each_side():
    """Liberty value set to bench x (1 +- 0.051) fails, x (1 +- 0.049)
    passes, for a delay, an energy, an input capacitance (rise_capacitance
    of pin A, against the capacitance bench's greatest rising edge) and a
    leakage state, per corner; only that corner and cell off, the rest
    exact as committed. A failure names cell, corner and the entry (arc,
    pin or state)."""
    meas = _measured()
    margin = _spec()["tolerance"]["output_level_margin_v"]
    for cn in ("typical", "slow"):
        r = meas[(cn, "apron_inv_1", resim.POINTS[cn][0])]
        b = resim.figures(r)
        figs, _ = capbench.figures(dict(meas[(cn, "apron_inv_1", resim.PIN_CAP)], cell="apron_inv_1", corner=cn),
                                   margin)
        b["rise_capacitance"] = capbench.greatest_state(figs["A"]["rise"])[1]
        for what, key, name in ((("table", "cell_rise", TIMING), "cell_rise", "arc A->Y cell_rise at"),
                                (("table", "rise_power", POWER), "rise_power", "arc A->Y rise_power at"),
                                (("attr", "rise_capacitance", {"pin": "A"}), "rise_capacitance",
                                 "pin A rise_capacitance: Liberty"),
                                (("attr", "value", {"when": "A"}), "leakage:A", "leakage_power when A at")):
            for k, expect in ((1.051, False), (0.949, False), (1.049, True), (0.951, True)):
                d = _resim_plant(f"rt_{cn}_{key}_{k}".replace(":", "_"), cn, "apron_inv_1", what,
                                 lambda x: b[key] * k)
                ok, detail = resim.check(lib_dir=d, measured=meas)
                assert ok == expect, (cn, key, k, detail)
                if not expect:
                    # a state's one value is judged at each of the corner's points, a pin's by the
                    # capacitance bench once
                    probs = detail.split(": ", 1)[1].split("; ")
                    assert probs and all(x.startswith(f"apron_inv_1 {cn} {name}") for x in probs), (cn, key, k, detail)


def test_resim_time_absolute_term_unit():
    rel = _spec()["tolerance"]["resim_rel"]
    ab = _spec()["tolerance"]["resim_abs_ns"]
    f = resim.ok_figure
    assert f("cell_rise", 0.030 + 0.0019, 0.030, rel, ab)      # 6.3 %, under 2 ps
    assert not f("cell_rise", 0.030 + 0.0021, 0.030, rel, ab)
    assert f("cell_rise", 1.049, 1.0, rel, ab) and not f("cell_rise", 1.051, 1.0, rel, ab)
    assert not f("rise_power", 0.030 + 0.0019, 0.030, rel, ab)  # no absolute term for energy
    assert f("rise_power", 0.0314, 0.030, rel, ab)


def test_resim_swapped_edges_and_sense_fail():
    meas = _measured()
    for cn in ("typical", "slow"):
        i, j = resim.POINTS[cn][0]
        for cell in _spec()["library"]["logic_cells"]:
            for a, b_, path in (("cell_rise", "cell_fall", TIMING), ("rise_transition", "fall_transition", TIMING),
                                ("rise_power", "fall_power", POWER)):
                d = _copies(f"swap_{cn}_{cell}_{a}")
                p = _lib_file(d, cn)
                la = lb.table(lb.timing_of(lb.cells(lb.parse(p))[cell], "Y", "A").group(a)) if path is TIMING else \
                    lb.table(lb.internal_power_of(lb.cells(lb.parse(p))[cell], "Y", "A").group(a))
                lbv = lb.table(lb.timing_of(lb.cells(lb.parse(p))[cell], "Y", "A").group(b_)) if path is TIMING else \
                    lb.table(lb.internal_power_of(lb.cells(lb.parse(p))[cell], "Y", "A").group(b_))
                va, vb = la.at(i, j), lbv.at(i, j)
                _edit_value(p, cell, path + [(a, None)], i, j, lambda x: vb)
                _edit_value(p, cell, path + [(b_, None)], i, j, lambda x: va)
                ok, detail = resim.check(lib_dir=d, measured=meas)
                assert not ok and (f"{cell} {cn} arc A->Y {a} at" in detail or f"{cell} {cn} arc A->Y {b_} at"
                                   in detail), (cn, cell, a, detail)
    # the inverter's leakage states swapped (the buffer's: a listed miss below)
    for cn in ("typical", "slow"):
        d = _copies(f"swap_leak_{cn}")
        p = _lib_file(d, cn)
        leak = lb.leakage_by_state(lb.cells(lb.parse(p))["apron_inv_1"])
        _edit_attr(p, "apron_inv_1", "value", lambda x: leak["!A"], when="A")
        _edit_attr(p, "apron_inv_1", "value", lambda x: leak["A"], when="!A")
        ok, detail = resim.check(lib_dir=d, measured=meas)
        assert not ok and f"apron_inv_1 {cn} leakage_power when" in detail, detail
    # function of the inverter written as a buffer: not the specification's function
    d = _copies("swap_function")
    p = _lib_file(d, "typical")
    p.write_text(p.read_text().replace('function : "!A";', 'function : "A";', 1))
    ok, detail = resim.check(lib_dir=d, measured=meas)
    assert not ok and "apron_inv_1 typical pin Y: function 'A'" in detail, detail


def _swap_tables(path, cell, group_path, a, b):
    """Swap the whole values() of tables a and b (e.g. cell_rise, cell_fall)
    of the first group reached by group_path in cell."""
    text = Path(path).read_text()
    m = re.search(rf"^\s*cell \({re.escape(cell)}\) \{{", text, re.M)
    pos = m.end()
    for typ, arg in group_path:
        pos = re.compile(rf"^\s*{typ} \({re.escape(arg) if arg else ''}[^)]*\) \{{", re.M).search(text, pos).end()
    spans = {}
    for k in (a, b):
        g = re.compile(rf"^\s*{k} \(", re.M).search(text, pos)
        v0 = text.index("values (", g.end())
        v1 = text.index(");", v0) + 2
        spans[k] = (v0, v1)
    (a0, a1), (b0, b1) = sorted(spans.values())
    new = text[:a0] + text[b0:b1] + text[a1:b0] + text[a0:a1] + text[b1:]
    assert new != text
    Path(path).write_text(new)


def test_resim_whole_tables_swapped_fail():
    """The whole cell_rise and cell_fall tables of one arc swapped, and
    separately rise_transition and fall_transition, per cell and corner:
    the verdict names the arc (no fresh bench run: the bench reads no
    Liberty file)."""
    meas = _measured()
    for cn in ("typical", "slow"):
        for cell in _spec()["library"]["logic_cells"]:
            for a, b_ in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                d = _copies(f"swapall_{cn}_{cell}_{a}")
                _swap_tables(_lib_file(d, cn), cell, TIMING, a, b_)
                t = lb.timing_of(lb.cells(lb.parse(_lib_file(d, cn)))[cell], "Y", "A")
                t0 = lb.timing_of(lb.cells(lb.parse(_committed(cn)))[cell], "Y", "A")
                assert lb.table(t.group(a)).values == lb.table(t0.group(b_)).values
                assert lb.table(t.group(b_)).values == lb.table(t0.group(a)).values
                ok, detail = resim.check(lib_dir=d, measured=meas)
                assert not ok and f"{cell} {cn} arc A->Y {a} at" in detail and \
                    f"{cell} {cn} arc A->Y {b_} at" in detail, (cn, cell, a, detail)


def test_resim_timing_sense_flipped_fails():
    """A copy whose inverter claims positive_unate: one judged difference
    (a FAIL, not "cannot run") naming the arc and the specification's sense.
    No fresh bench run: the bench takes the sense from the specification."""
    d = _copies("sense")
    p = _lib_file(d, "typical")
    p.write_text(p.read_text().replace("timing_sense : negative_unate;", "timing_sense : positive_unate;", 1))
    ok, detail = resim.check(lib_dir=d, measured=_measured())
    assert ok is False
    assert detail == ("1 difference: apron_inv_1 typical arc A->Y: timing_sense positive_unate, "
                      "the specification's function gives negative_unate"), detail
    # the buffer flipped to negative_unate, slow corner
    d = _copies("sense_buf")
    p = _lib_file(d, "slow")
    t = p.read_text()
    k = t.index("timing_sense : positive_unate;", t.index("cell (apron_buf_1)"))
    p.write_text(t[:k] + "timing_sense : negative_unate;" + t[k + len("timing_sense : positive_unate;"):])
    ok, detail = resim.check(lib_dir=d, measured=_measured())
    assert ok is False
    assert detail == ("1 difference: apron_buf_1 slow arc A->Y: timing_sense negative_unate, "
                      "the specification's function gives positive_unate"), detail


def test_resim_expectations_come_from_the_spec():
    """What the bench expects (pins, function, sense, leakage states) comes
    from the CDL and the specification, never from the Liberty file: measure()
    takes no Liberty folder and its code reads no Liberty file."""
    import inspect
    e = resim.expected("apron_inv_1")
    assert (e["in"], e["out"], e["function"], e["sense"]) == ("A", "Y", "!A", "negative_unate"), e
    assert sorted(e["states"]) == ["!A", "A"], e
    e = resim.expected("apron_buf_1")
    assert (e["in"], e["out"], e["function"], e["sense"]) == ("A", "Y", "A", "positive_unate"), e
    # a different specification changes the expectation
    assert resim.expected("apron_inv_1", {"apron_inv_1": {"Y": "A"}})["sense"] == "positive_unate"
    assert resim.expected("apron_buf_1", {"apron_buf_1": {"Y": "!!A"}})["sense"] == "positive_unate"
    msg = expect_gate_error(resim.expected, "apron_inv_1", {"apron_inv_1": {"Y": "A&!A"}})
    assert "independent of A" in msg, msg
    msg = expect_gate_error(resim.expected, "apron_inv_1", {"apron_inv_1": {"Y": "!B"}})
    assert "['B']" in msg, msg
    msg = expect_gate_error(resim.expected, "apron_inv_1", {"apron_inv_1": {"Z": "!A"}})
    assert "outputs" in msg, msg
    assert "lib_dir" not in inspect.signature(resim.measure).parameters
    src = inspect.getsource(resim.measure) + inspect.getsource(resim.fill_bench)
    assert "lb." not in src and ".liberty" not in src and "parse" not in src and "lib_dir" not in src, src
    # and the measured results carry the specification's expectations
    import flopbench
    import latchbench
    pick = {"latch": latchbench.expected, "flop": flopbench.expected}
    for (cn, cell, pt), r in _measured().items():
        want = pick.get(r["kind"], resim.expected)(cell)
        assert all(r[k] == want[k] for k in want), (cn, cell, pt)
    src = inspect.getsource(latchbench.fill_bench) + inspect.getsource(latchbench.fill_leak) + \
        inspect.getsource(flopbench.delay_deck) + inspect.getsource(flopbench.deck)
    # and the grid benches (test_resim_grid_benches_read_no_liberty runs them with every Liberty read refused)
    src += "".join(inspect.getsource(f) for f in (resim.grid_deck, resim.edge_times, latchbench.grid_deck,
                                                  latchbench.bench_times, flopbench.grid_deck, flopbench.grid_stimuli,
                                                  flopbench.delay_stimuli, gridbench.fill, gridbench.load_groups))
    # and the capacitance benches (tests/test_42_resim_pincap.py runs them with every Liberty read refused)
    src += "".join(inspect.getsource(f) for f in (capbench.deck, capbench.plan, capbench.edges,
                                                  capbench.source_points, capbench.stimulus_text,
                                                  capbench.simulate, capbench.run_pin))
    assert "lb." not in src and "parse" not in src and "lib_dir" not in src, src


def test_resim_function_pins_and_leakage_states_against_the_spec():
    """Function by truth table (an equal function written otherwise passes),
    pin directions and the set of leakage `when` states, each named."""
    meas = _measured()
    d = _copies("fn_equal")
    p = _lib_file(d, "typical")
    t = p.read_text()
    k = t.index('function : "A";', t.index("cell (apron_buf_1)"))
    p.write_text(t[:k] + 'function : "!(!A)";' + t[k + len('function : "A";'):])
    ok, detail = resim.check(lib_dir=d, measured=meas)
    assert ok, detail
    cases = {
        # a pin of the wrong direction
        "dir": (lambda t: t.replace("    pin (A) {\n      direction : input;", "    pin (A) {\n      direction : inout;", 1),
                "apron_inv_1 typical: pins"),
        # a function naming a pin the cell does not have
        "fn_pin": (lambda t: t.replace('function : "!A";', 'function : "!B";', 1),
                   "apron_inv_1 typical pin Y: function '!B' names ['B']"),
        # the same state twice
        "when_twice": (lambda t: t.replace('when : "A";', 'when : "!A";', 1),
                       "apron_inv_1 typical leakage_power: two groups select state !A"),
        # a when selecting both states
        "when_both": (lambda t: t.replace('when : "A";', 'when : "A|!A";', 1),
                      "apron_inv_1 typical leakage_power when 'A|!A' selects states ['!A', 'A']"),
        # a when naming an unknown pin
        "when_pin": (lambda t: t.replace('when : "A";', 'when : "B";', 1),
                     "apron_inv_1 typical leakage_power when 'B'"),
        # one state missing
        "when_gone": (lambda t: re.sub(r'    leakage_power \(\) \{\n      value : [^;]+;\n      when : "A";\n'
                                       r'      related_pg_pin : "VDD";\n    \}\n', "", t, count=1),
                      "apron_inv_1 typical leakage_power when states ['!A'], the specification's inputs give ['!A', 'A']"),
    }
    for name, (fn, want) in cases.items():
        d = _copies(f"spec_{name}")
        p = _lib_file(d, "typical")
        t = p.read_text()
        t2 = fn(t)
        assert t2 != t, name
        p.write_text(t2)
        ok, detail = resim.check(lib_dir=d, measured=meas)
        assert not ok and want in detail, (name, detail)


def test_resim_missing_capacitance_entry_names_cell_pin_entry():
    """An expected entry removed from a copy (rise_capacitance, and
    separately fall_capacitance and capacitance, of apron_inv_1 pin A):
    "cannot run", the message naming the cell, the pin and the entry."""
    meas = _measured()
    for cn in ("typical", "slow"):
        for k in ("rise_capacitance", "fall_capacitance", "capacitance"):
            d = _copies(f"nocap_{cn}_{k}")
            p = _lib_file(d, cn)
            t = p.read_text()
            a = t.index(f"\n      {k} : ", t.index("pin (A)", t.index("cell (apron_inv_1)")))
            p.write_text(t[:a] + t[t.index("\n", a + 1):])
            msg = expect_gate_error(resim.check, lib_dir=d, measured=meas)
            assert f"apron_inv_1: pin A has no {k}" in msg, msg


def test_resim_zero_benches_fails():
    """Nothing measured is "cannot run", never "PASS - 0 benches": the
    function with an empty result, and the CLI with only the fast corner
    (named, not characterised), which must exit non-zero with the message."""
    msg = expect_gate_error(resim.check, measured={})
    assert "nothing judged: zero benches" in msg, msg
    msg = expect_gate_error(resim.check, corner_names=["fast"], rundir=test_dir("liberty", "resim_fast"))
    assert "nothing judged: zero benches" in msg and "fast" in msg, msg
    # a result that lacks one selected (corner, cell, point) cannot decide either
    part = dict(_measured())
    part.pop(("slow", "apron_buf_1", resim.POINTS["slow"][1]))
    msg = expect_gate_error(resim.check, measured=part)
    assert "no bench result for 1 of" in msg, msg
    p = sh([os.environ["PYTHON_EXE"], str(ROOT / "flow" / "resim" / "resim.py"), "--corners", "fast"],
           cwd=ROOT, check=False)
    assert p.returncode != 0, p.stdout
    assert "GATE resim: FAIL - cannot run: nothing judged: zero benches" in p.stdout, p.stdout


def _swap_pin_attrs(path, cell, pin, a, b):
    """Swap two numeric attributes of one pin of cell (values must differ)."""
    pa = lb.cells(lb.parse(path))[cell].group("pin", pin).attrs()
    va, vb = float(pa[a]), float(pa[b])
    assert va != vb, (cell, pin, a, b, va)
    _edit_attr(path, cell, a, lambda x: vb, pin=pin)
    _edit_attr(path, cell, b, lambda x: va, pin=pin)


@known_miss("U22", "rise_capacitance and fall_capacitance are equal within 0.03 % by the physics of these cells, "
            "so the bench cannot tell a swap of the two",
            r"^apron_inv_1 typical pin A: rise_capacitance and fall_capacitance swapped, the gate passes: .*"
            r"apron_inv_1 typical pin A: a swap of rise_capacitance/fall_capacitance would pass \(values equal "
            r"within tolerance\)")
def test_resim_swap_rise_fall_capacitance_known_miss():
    """rise_capacitance and fall_capacitance of pin A swapped, per cell and
    corner: the gate must fail naming the pin's entry."""
    meas = _measured()
    for cn in ("typical", "slow"):
        for cell in _spec()["library"]["logic_cells"]:
            d = _copies(f"swapcap_{cn}_{cell}")
            _swap_pin_attrs(_lib_file(d, cn), cell, "A", "rise_capacitance", "fall_capacitance")
            ok, detail = resim.check(lib_dir=d, measured=meas)
            assert not ok and f"{cell} {cn} pin A " in detail, (
                f"{cell} {cn} pin A: rise_capacitance and fall_capacitance swapped, the gate "
                f"{'passes' if ok else 'fails without naming the pin'}: {detail}")


@known_miss("U22", "apron_buf_1's two leakage states are equal within 0.03 % by the physics of the cell, "
            "so the bench cannot tell a swap of the two",
            r"^apron_buf_1 typical leakage_power states A and !A swapped, the gate passes: .*"
            r"apron_buf_1 typical at index_1\[\d\] x index_2\[\d\]: a swap of [^;]*leakage:!A/leakage:A would pass "
            r"\(values equal within tolerance\)")
def test_resim_swap_buf_leakage_states_known_miss():
    """apron_buf_1's leakage_power values of states A and !A swapped, at
    the typical corner (at the slow corner the committed file holds the
    same six-digit value for both states, so a swap there changes no
    text): the gate must fail naming the state."""
    meas = _measured()
    d = _copies("swapleak_buf")
    p = _lib_file(d, "typical")
    leak = lb.leakage_by_state(lb.cells(lb.parse(p))["apron_buf_1"])
    assert leak["A"] != leak["!A"], leak
    _edit_attr(p, "apron_buf_1", "value", lambda x: leak["!A"], when="A")
    _edit_attr(p, "apron_buf_1", "value", lambda x: leak["A"], when="!A")
    ok, detail = resim.check(lib_dir=d, measured=meas)
    assert not ok and "apron_buf_1 typical leakage_power when" in detail, (
        f"apron_buf_1 typical leakage_power states A and !A swapped, the gate "
        f"{'passes' if ok else 'fails without naming the state'}: {detail}")


@known_miss("U39", "internal power is re-simulated at the re-simulation points only, so a swap of two load "
            "columns away from them passes",
            r"^apron_inv_1 typical rise_power and fall_power with load columns 2 and 3 swapped: the gate passes")
def test_resim_power_load_columns_swapped_known_miss():
    """The inverter's rise_power and fall_power tables with the load columns
    index_2[2] and index_2[3] swapped, at typical: the gate must fail naming
    the table."""
    d = _copies("power_cols")
    for t in ("rise_power", "fall_power"):
        text = _lib_file(d, "typical").read_text()
        a = text.index("  cell (apron_inv_1) {")
        g = text.index(f"        {t} (", text.index("      internal_power () {", a))
        sp = (text.index("values (", g), text.index(");", text.index("values (", g)) + 2)
        rows = table_rows(text, sp)
        for r in rows:
            r[2], r[3] = r[3], r[2]
        _lib_file(d, "typical").write_text(put_table_rows(text, sp, rows))
    ok, detail = resim.check(lib_dir=d, measured=_measured())
    assert not ok and "apron_inv_1 typical arc A->Y rise_power" in detail, (
        f"apron_inv_1 typical rise_power and fall_power with load columns 2 and 3 swapped: the gate "
        f"{'passes' if ok else 'fails without naming the table'}: {detail}")


def test_resim_min_or_max_for_mean_fails():
    """cell_leakage_power written as the greatest or the least state instead
    of the mean (the inverter's states differ) fails, per corner."""
    meas = _measured()
    for cn in ("typical", "slow"):
        cg = lb.cells(lb.parse(_committed(cn)))["apron_inv_1"]
        st = list(lb.leakage_by_state(cg).values())
        for pick in (max, min):
            d = _resim_plant(f"mm_{cn}_{pick.__name__}", cn, "apron_inv_1", ("attr", "cell_leakage_power", {}),
                             lambda x: pick(st))
            ok, detail = resim.check(lib_dir=d, measured=meas)
            assert not ok and "cell_leakage_power" in detail, detail


def test_resim_missing_or_garbled_inputs_fail():
    d = test_dir("liberty", "resim_missing")
    msg = expect_gate_error(resim.check, lib_dir=d, measured=_measured())
    assert "missing" in msg, msg
    d2 = _copies("resim_garbled")
    p = _lib_file(d2, "typical")
    p.write_text(p.read_text()[:3000])
    expect_gate_error(resim.check, lib_dir=d2, measured=_measured())
    # (the logic cells' benches: the inverter's runs)
    inv = ["apron_inv_1"]
    with env_var("PATH", path_without("ngspice")):
        expect_gate_error(resim.measure, corner_names=["typical"], rundir=d / "b", cells=inv,
                          missing_tool="ngspice")
    expect_gate_error(resim.measure, corner_names=["typical"], pex_dir=d / "nopex", rundir=d / "c", cells=inv)
    # a missing or garbled bench template (the point benches' and the grid benches')
    for mod, attr, meas in ((resim, "BENCH", "e_b"), (gridbench, "TEMPLATE", None)):
        old = getattr(mod, attr)
        try:
            setattr(mod, attr, d / "none.sp")
            msg = expect_gate_error(resim.measure, corner_names=["typical"], rundir=d / "e", cells=inv)
            assert "none.sp" in msg, msg
            (d / "bad.sp").write_text(old.read_text().replace(".include", "${NOSUCHFIELD}\n.include"))
            setattr(mod, attr, d / "bad.sp")
            msg = expect_gate_error(resim.measure, corner_names=["typical"], rundir=d / "f", cells=inv)
            assert "NOSUCHFIELD" in msg, msg
            if meas:
                (d / "nomeas.sp").write_text(re.sub(rf"^\.meas tran {meas} .*$", "", old.read_text(), flags=re.M))
                setattr(mod, attr, d / "nomeas.sp")
                msg = expect_gate_error(resim.measure, corner_names=["typical"], rundir=d / "g", cells=inv)
                assert meas in msg, msg
        finally:
            setattr(mod, attr, old)
    # a grid deck whose .meas of one load is gone
    old = resim.grid_deck
    try:
        resim.grid_deck = lambda *a, **k: re.sub(r"^\.meas tran slw_b_3 .*$", "", old(*a, **k), flags=re.M)
        msg = expect_gate_error(resim.measure, corner_names=["typical"], rundir=d / "h", cells=inv)
        assert "apron_inv_1 typical grid row" in msg and "slw_b_3" in msg, msg
    finally:
        resim.grid_deck = old


def test_resim_shares_no_measurement_code():
    """flow/resim imports neither the characteriser nor its measure module,
    and its bench measures with .meas statements."""
    src = (ROOT / "flow" / "resim" / "resim.py").read_text()
    names = set()
    for node in ast.walk(ast.parse(src)):
        if isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            names.add(node.module)
    assert not names & {"characterise", "measure"}, names
    bench = (ROOT / "flow" / "resim" / "bench.sp").read_text()
    assert len(re.findall(r"^\.meas tran ", bench, re.M)) >= 12
    assert "read_raw" not in src and "numpy" not in src


# ---- resim: the grid benches (every point of every delay and transition table) -------------

C03 = "c-03-liberty-load-columns"


def _arc_cells():
    """The cells with timing arcs: logic, latch and flip-flop cells."""
    lib = _spec()["library"]
    return list(lib["logic_cells"]) + list(lib.get("latch_cells", [])) + list(lib.get("flop_cells", []))


def _arcs(cell):
    """[(related pin, output pin, [tables])] of a cell's delay arcs, from
    the specification (never from a Liberty file)."""
    lib = _spec()["library"]
    t4 = list(gridbench.TIME_TABLES)
    if cell in lib.get("latch_cells", []):
        e = lib["latches"][cell]
        return [(e["data"], e["output"], t4), (e["enable"], e["output"], t4)]
    if cell in lib.get("flop_cells", []):
        e = lib["flops"][cell]
        return [(e["clock"], e["output"], t4), (e["reset_b"], e["output"], ["cell_fall", "fall_transition"])]
    e = resim.expected(cell)
    return [(e["in"], e["out"], t4)]


def _grid_module(cell):
    lib = _spec()["library"]
    return latchbench if cell in lib.get("latch_cells", []) else \
        flopbench if cell in lib.get("flop_cells", []) else resim


def _grid_figures(cn, cell):
    r = _measured()[(cn, cell, resim.GRID)]
    return _grid_module(cell).grid_figures(dict(r, cell=cell, corner=cn))


def _pt(i, j):
    return gridbench.point_text(i, j, _spec()["liberty"])


def _time_table_span(text, cell, out_pin, rel_pin, table):
    """(start, end) of the values(...) text of table `table` of the timing
    group of out_pin related to rel_pin in cell."""
    a = text.index(f"  cell ({cell}) {{")
    b = text.find("\n  cell (", a + 1)
    b = len(text) if b < 0 else b
    p = text.index(f"    pin ({out_pin}) {{", a, b)
    pe = text.find("\n    pin (", p + 1, b)
    pe = b if pe < 0 else pe
    t = text.index(f'      timing () {{\n        related_pin : "{rel_pin}";', p, pe)
    ends = [x for x in (text.find("\n      timing () {", t + 1, pe), text.find("\n      internal_power () {", t + 1, pe))
            if x >= 0]
    te = min(ends + [pe])
    g = text.index(f"        {table} (", t, te)
    v0 = text.index("values (", g, te)
    return v0, text.index(");", v0) + 2


def _edit_time_table(path, cell, out_pin, rel_pin, table, fn):
    """Replace the rows of one delay or transition table with fn(rows);
    returns the old rows."""
    text = Path(path).read_text()
    sp = _time_table_span(text, cell, out_pin, rel_pin, table)
    old = table_rows(text, sp)
    new = fn([list(r) for r in old])
    assert new != old, (cell, rel_pin, table)
    Path(path).write_text(put_table_rows(text, sp, new))
    return old


def _swap_columns(a, b):
    def fn(rows):
        for r in rows:
            r[a], r[b] = r[b], r[a]
        return rows
    return fn


def _scale_row(i, f):
    def fn(rows):
        rows[i] = [x * f for x in rows[i]]
        return rows
    return fn


def _set_point(i, j, fn_x):
    def fn(rows):
        rows[i][j] = fn_x(rows[i][j])
        return rows
    return fn


def _problems(detail):
    """The problems of a FAIL's detail ("N differences: a; b; ...")."""
    head, rest = detail.split(": ", 1)
    n = int(head.split()[0])
    probs = rest.split("; ")
    assert len(probs) == n, (n, len(probs), detail[:500])
    return probs


def _group(probs, cell, cn, rel_pin, out_pin, table):
    """The one problem of a grid table (cell, corner, arc, table), or None."""
    head = f"{cell} {cn} arc {rel_pin}->{out_pin} {table} at "
    hits = [x for x in probs if x.startswith(head) and " of 25 points: " in x]
    assert len(hits) <= 1, hits
    return hits[0] if hits else None


def _named_points(group):
    """The (i, j) points a grid table's problem names."""
    return {(int(a), int(b)) for a, b in re.findall(r"index_1\[(\d)\] x index_2\[(\d)\]", group)}


def test_resim_grid_covers_every_table_point():
    """Every cell with timing arcs has a grid bench at every characterised
    corner, holding every point of the specification's grid for each of its
    delay and transition tables (the logic cells' A->Y, the latches' D->Q
    and G->Q, the flip-flops' CLK->Q and RESET_B->Q: cell_fall and
    fall_transition), and the committed files agree with it at every point;
    the tie cells have no arc and no grid bench."""
    L = _spec()["liberty"]
    n1, n2 = len(L["slew_index_ns"]), len(L["load_index_pf"])
    meas = _measured()
    for c in _corners():
        for cell in _arc_cells():
            assert (c.name, cell, resim.GRID) in meas, (c.name, cell)
            figs = _grid_figures(c.name, cell)
            want = {(rel, out, t) for rel, out, ts in _arcs(cell) for t in ts}
            assert set(figs) == want, (c.name, cell, sorted(figs))
            for k, pts in figs.items():
                assert set(pts) == {(i, j) for i in range(n1) for j in range(n2)}, (c.name, cell, k)
            probs, _ = resim.judge(_committed(c.name), cell, meas[(c.name, cell, resim.GRID)], c.name)
            assert probs == [], (c.name, cell, probs)
        for cell in _spec()["library"].get("tie_cells", []):
            assert (c.name, cell, resim.GRID) not in meas
    ok, detail = resim.check(measured=meas)
    assert ok and f"{n1} x {n2}" in detail, detail


def test_resim_grid_agrees_with_the_point_benches():
    """At the points the point benches simulate (resim.POINTS), each
    delay and transition of the grid bench lies within half the tolerance
    (resim_rel or resim_abs_ns) of the point bench's: the grid's coarser,
    error-controlled time step does not move a figure by more than that."""
    t = _spec()["tolerance"]
    rel, ab = t["resim_rel"], t["resim_abs_ns"]
    floor = float(t["leakage_floor_a"])
    meas = _measured()
    worst = (0.0, None)
    for c in _corners():
        for cell in _arc_cells():
            g = _grid_figures(c.name, cell)
            for pt in resim.POINTS[c.name]:
                r = dict(meas[(c.name, cell, pt)], cell=cell, corner=c.name)
                if r["kind"] == "latch":
                    f = {tuple(k.split(":")[0].split("->")) + (k.split(":")[1],): v
                         for k, v in latchbench.figures(r, floor).items() if k.count(":") == 1 and "->" in k}
                elif r["kind"] == "flop":
                    f = {tuple(k.split(":")[0].split("->")) + (k.split(":")[1],): v
                         for k, v in flopbench.figures(r).items() if "->" in k}
                else:
                    b = resim.figures(r)
                    f = {(r["in"], r["out"], k): b[k] for k in gridbench.TIME_TABLES}
                f = {k: v for k, v in f.items() if k[2] in gridbench.TIME_TABLES}
                assert set(f) == set(g), (c.name, cell, sorted(f), sorted(g))
                for k, v in f.items():
                    frac = abs(g[k][pt] - v) / max(rel * abs(v), ab)
                    worst = max(worst, (frac, (c.name, cell, k, pt, v, g[k][pt])), key=lambda x: x[0])
    print(f"    the grid against the point benches: at most {worst[0]:.3f} of the tolerance ({worst[1]})")
    assert worst[0] <= 0.5, worst


def test_case_c03_liberty_load_columns_fails_resim():
    """Case c-03 (../shared/cases/c-03-liberty-load-columns, committed copy
    tests/fixtures): the committed Liberty files of ec04641 with the load
    columns index_2[2] and index_2[3] swapped in every delay and transition
    table of apron_inv_1 and apron_buf_1. The re-simulation gate, judging
    them against this run's benches (no new simulation), is a judged FAIL
    naming each cell, corner, arc and table and every swapped point, and
    nothing else but input pin capacitances: the case's files hold the pin
    capacitances of ec04641, each taken in one state, which the capacitance
    benches judge against the greatest over every state (each such problem
    names a latch's or flip-flop's pin and entry; the inverter's and the
    buffer's have one state per edge and pass)."""
    d = case_dir(C03)
    assert sorted(p.name for p in d.glob("*.lib")) == sorted(Path(c.liberty).name for c in _corners())
    meas = _measured()
    ok, detail = resim.check(lib_dir=d, measured=meas)
    assert ok is False, detail
    probs, caps = [], []
    for (cn, cell, pt), r in meas.items():
        p, _ = resim.judge(d / Path(ng.corner(cn).liberty).name, cell, r, cn)
        out = caps if pt == resim.PIN_CAP else probs
        out += [x for x in p if x not in out]
    want = [(cell, c.name, t) for c in _corners() for cell in ("apron_inv_1", "apron_buf_1")
            for t in gridbench.TIME_TABLES]
    assert len(probs) == len(want), probs
    for cell, cn, t in want:
        g = _group(probs, cell, cn, "A", "Y", t)
        assert g, (cell, cn, t, probs)
        assert _named_points(g) == {(i, j) for i in range(5) for j in (2, 3)}, g
        for i in range(5):
            assert _pt(i, 2) in g and _pt(i, 3) in g, g
    seq = list(_spec()["library"].get("latch_cells", [])) + list(_spec()["library"].get("flop_cells", []))
    pat = re.compile(r"^(\S+) (typical|slow) pin \S+ (rise_capacitance|fall_capacitance|capacitance): Liberty ")
    for x in caps:
        m = pat.match(x)
        assert m and m.group(1) in seq, x
    print(f"    {len(probs)} grid tables named, e.g. {probs[0][:200]} ...; and {len(caps)} pin capacitances of "
          f"ec04641 below the greatest over the states")


def test_resim_grid_load_columns_swapped_per_kind():
    """A copy with the load columns index_2[2] and index_2[3] swapped in
    every delay and transition table of one cell, one cell of each kind
    (logic, latch, flip-flop) at one corner: the gate fails naming that
    cell, corner, each arc and table, and all ten swapped points; no other
    cell or corner."""
    for cell, cn in (("apron_buf_1", "slow"), ("apron_dice_latq_1", "typical"), ("apron_dfrq_1", "slow")):
        d = _copies(f"grid_cols_{cell}_{cn}")
        for rel, out, tables in _arcs(cell):
            for t in tables:
                _edit_time_table(_lib_file(d, cn), cell, out, rel, t, _swap_columns(2, 3))
        ok, detail = resim.check(lib_dir=d, measured=_measured())
        assert ok is False, detail
        probs = _problems(detail)
        n = 0
        for rel, out, tables in _arcs(cell):
            for t in tables:
                g = _group(probs, cell, cn, rel, out, t)
                assert g and _named_points(g) == {(i, j) for i in range(5) for j in (2, 3)}, (cell, rel, t, g)
                n += 1
        assert len(probs) == n and all(x.startswith(f"{cell} {cn} ") for x in probs), detail


def test_resim_grid_row_halved_in_one_corner():
    """A writer that halves the 2.0 ns input-transition row (index_1[4])
    of every delay and transition table of every cell, in one corner's file
    while the other corner's is right, and then the other way round: the
    gate fails naming every cell, arc and table of the damaged corner with
    the five points of the row, and nothing of the other corner."""
    L = _spec()["liberty"]
    last = len(L["slew_index_ns"]) - 1
    for bad in ("typical", "slow"):
        good = [c.name for c in _corners() if c.name != bad]
        d = _copies(f"grid_row_{bad}")
        for cell in _arc_cells():
            for rel, out, tables in _arcs(cell):
                for t in tables:
                    _edit_time_table(_lib_file(d, bad), cell, out, rel, t, _scale_row(last, 0.5))
        ok, detail = resim.check(lib_dir=d, measured=_measured())
        assert ok is False, detail
        probs = _problems(detail)
        n = 0
        for cell in _arc_cells():
            for rel, out, tables in _arcs(cell):
                for t in tables:
                    g = _group(probs, cell, bad, rel, out, t)
                    assert g and _named_points(g) == {(last, j) for j in range(len(L["load_index_pf"]))}, \
                        (bad, cell, rel, t, g)
                    n += 1
        assert len(probs) == n, detail
        assert not any(f" {cn} " in x for x in probs for cn in good), detail


def test_resim_grid_single_point_doubled_per_kind():
    """One table point, away from the point benches' points, doubled and
    (in a second copy) halved, one cell of each kind and each arc type: the
    gate fails with that one difference, naming the cell, corner, arc,
    table and the point with its input transition and load."""
    cases = [("apron_inv_1", "slow", "fall_transition", (3, 2)),
             ("apron_buf_1", "typical", "cell_rise", (2, 0)),
             ("apron_latq_1", "typical", "G:cell_fall", (4, 2)),
             ("apron_dice_latq_1", "slow", "D:rise_transition", (0, 3)),
             ("apron_dfrq_1", "typical", "CLK:cell_rise", (2, 4)),
             ("apron_dice_dfrq_1", "slow", "RESET_B:cell_fall", (4, 3))]
    for cell, cn, what, (i, j) in cases:
        assert (i, j) not in resim.POINTS[cn]
        rel, t = what.split(":") if ":" in what else (None, what)
        (arc,) = [a for a in _arcs(cell) if rel is None or a[0] == rel]
        for f in (2.0, 0.5):
            d = _copies(f"grid_pt_{cell}_{t}_{f}")
            _edit_time_table(_lib_file(d, cn), cell, arc[1], arc[0], t, _set_point(i, j, lambda x: f * x))
            ok, detail = resim.check(lib_dir=d, measured=_measured())
            want = f"1 difference: {cell} {cn} arc {arc[0]}->{arc[1]} {t} at 1 of 25 points: {_pt(i, j)}: Liberty "
            assert ok is False and detail.startswith(want), (want, detail)


def test_resim_grid_just_past_each_side():
    """One grid point set just past the tolerance on each side of the grid
    bench's figure fails naming that point alone; just inside passes: the
    relative term (apron_inv_1 typical cell_rise at index_1[2] x
    index_2[2], where resim_rel exceeds resim_abs_ns) and the absolute term
    (its fall_transition at index_1[0] x index_2[0], under 40 ps)."""
    t = _spec()["tolerance"]
    rel, ab = t["resim_rel"], t["resim_abs_ns"]
    g = _grid_figures("typical", "apron_inv_1")
    for table, (i, j), term in (("cell_rise", (2, 2), "rel"), ("fall_transition", (0, 0), "abs")):
        b = g[("A", "Y", table)][(i, j)]
        lim = max(rel * abs(b), ab)
        assert (rel * abs(b) > ab) == (term == "rel"), (table, b)
        for k, fails in ((1.002, True), (-1.002, True), (0.998, False), (-0.998, False)):
            d = _copies(f"grid_past_{table}_{k}")
            _edit_time_table(_lib_file(d, "typical"), "apron_inv_1", "Y", "A", table,
                             _set_point(i, j, lambda x: b + k * lim))
            ok, detail = resim.check(lib_dir=d, measured=_measured())
            if fails:
                assert ok is False and detail.startswith(
                    f"1 difference: apron_inv_1 typical arc A->Y {table} at 1 of 25 points: {_pt(i, j)}: "), detail
            else:
                assert ok, (table, k, detail)


def test_resim_grid_cannot_run_on_missing_inputs():
    """A result without one cell's grid, a grid row without one load's
    figures, a copy lacking a delay table of one arc: "cannot run", naming
    what is missing, never a pass."""
    meas = _measured()
    part = dict(meas)
    part.pop(("slow", "apron_dfrq_1", resim.GRID))
    msg = expect_gate_error(resim.check, measured=part)
    assert "no bench result for 1 of" in msg and "grid" in msg, msg
    part = dict(meas)
    r = dict(part[("typical", "apron_latq_1", resim.GRID)])
    r["rows"] = {i: dict(m) for i, m in r["rows"].items()}
    for k in [k for k in r["rows"][3] if k.endswith("_4") and k.startswith("gq_slw_b")]:
        del r["rows"][3][k]
    part[("typical", "apron_latq_1", resim.GRID)] = r
    msg = expect_gate_error(resim.check, measured=part)
    assert "apron_latq_1 typical" in msg and "gq_slw_b" in msg, msg
    d = _copies("grid_notable")
    p = _lib_file(d, "slow")
    text = p.read_text()
    a, b = _time_table_span(text, "apron_dice_latq_1", "Q", "G", "fall_transition")
    g = text.rindex("        fall_transition (", 0, a)
    p.write_text(text[:g] + "        fall_transition_x (" + text[g + len("        fall_transition ("):])
    msg = expect_gate_error(resim.check, lib_dir=d, measured=meas)
    assert "apron_dice_latq_1 slow arc G->Q fall_transition" in msg, msg


def test_resim_grid_benches_read_no_liberty():
    """The grid benches take their grid from the specification and read no
    Liberty file: building every grid deck of every cell, corner and row,
    and computing every grid figure and level from this run's results,
    with every read of a .lib file and the Liberty reader made to fail,
    succeeds; a specification with another load index changes the decks'
    loads."""
    import copy
    import pex
    meas = _measured()
    L = _spec()["liberty"]
    margin = _spec()["tolerance"]["output_level_margin_v"]
    pexdir = resim_pex()
    decks = {}
    with no_liberty_reads("a grid bench"):
        for c in _corners():
            for cell in _arc_cells():
                net = pexdir / f"tb_{cell}" / f"tb_{cell}_pex.spice"
                ports = pex.subckt_ports(net, f"tb_{cell}")
                mod = _grid_module(cell)
                e = mod.expected(cell)
                for i in gridbench.rows(L):
                    decks[(c.name, cell, i)] = mod.grid_deck(cell, c, net, ports, e, i, L)
                r = dict(meas[(c.name, cell, resim.GRID)], cell=cell, corner=c.name)
                assert mod.grid_figures(r) and mod.grid_levels(r, margin, L) == []
    for (cn, cell, i), text in decks.items():
        assert f"slew_index_ns[{i}] = {L['slew_index_ns'][i]:g} ns" in text, (cn, cell, i)
    # the loads come from the specification
    L2 = copy.deepcopy(L)
    L2["load_index_pf"] = [0.002, 0.01, 0.03, 0.07, 0.2]
    c = ng.corner("typical")
    net = pexdir / "tb_apron_inv_1" / "tb_apron_inv_1_pex.spice"
    text = resim.grid_deck("apron_inv_1", c, net, pex.subckt_ports(net, "tb_apron_inv_1"),
                           resim.expected("apron_inv_1"), 0, L2)
    assert "CL_3 out_3 0 0.07p" in text and "CL_3 out_3 0 0.08p" in decks[("typical", "apron_inv_1", 0)], text
