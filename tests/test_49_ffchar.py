"""The flip-flops' Liberty (stage 2, sequential cells with their Liberty
arcs): the kit's flip-flop form (sg13g2_dfrbpq_1) in the committed files,
one test per entry type (ff group, CLK->Q, RESET_B->Q clear, setup and
hold, recovery and removal, pulse widths, input capacitance, leakage per
state, internal power, the header's criterion); OpenSTA reading them;
libcheck on planted copies in run/tests/ffchar/ (a flip-flop entry garbled
or missing: the verdict names the cell); the specification's [flop] checks
(brackets, the tolerance above the bisection's resolution, the storage
nodes' stages); the bench stimuli against crossing times computed here;
the pickers (greatest()) on unequal inputs in both orders; the Verilog
models' flip-flop specify entries against planted copies. No case
re-characterises; the independent re-simulation of the flip-flops' arcs
and the two-simulation constraint check are in tests/test_50_flopcheck.py."""
import copy
import sys
from pathlib import Path

import common
import libcheck
import ngspice as ng
import verilog
from helpers import ROOT, expect_gate_error, expect_judged_fail, test_dir

sys.path.insert(0, str(ROOT / "flow" / "char"))
import flop  # noqa: E402  (flow/char/flop.py)
sys.path.insert(0, str(ROOT / "tests"))
import test_40_liberty as t40  # noqa: E402  (its Liberty copies and synthetic data)
import latch  # noqa: E402
import liberty as lb  # noqa: E402

STAGE = 2


def _spec():
    return common.spec()


def _flops():
    return list(_spec()["library"]["flop_cells"])


def _corners():
    return ng.corners(characterised=True)


def _pins(cell):
    e = _spec()["library"]["flops"][cell]
    return e["data"], e["clock"], e["reset_b"], e["output"]


def _cells():
    """{(corner, cell): Liberty cell group} of the committed files."""
    out = {}
    for c in _corners():
        lib = lb.parse(ROOT / c.liberty)
        for cell in _flops():
            out[(c.name, cell)] = (lib, lb.cells(lib)[cell])
    return out


def _timings(cg, pin, ttype, related):
    ts = [t for t in lb.pins(cg)[pin].groups("timing")
          if t.attrs().get("timing_type") == ttype and t.attrs().get("related_pin") == related]
    assert len(ts) == 1, (cg.args, pin, ttype, related, len(ts))
    return ts[0]


def _copies(name):
    """Copies of the committed Liberty files (test_40_liberty's helper) in
    run/tests/liberty/ffchar_<name>."""
    return t40._copies(f"ffchar_{name}")


_lib_file = t40._lib_file


def _cell_span(text, cell):
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
    return a, b


# ---- the committed files: one test per entry type ---------------------------------------------

def test_flop_ff_group():
    """Each flip-flop at each corner: an ff group (IQ, IQN) whose clocked_on,
    next_state and clear are the specification's clock, data and !reset_b;
    Q's function is IQ; CLK is a clock pin; the pins are the specification's."""
    for (cn, cell), (_, cg) in _cells().items():
        d, ck, rb, q = _pins(cell)
        fg = cg.group("ff")
        assert fg.args == ["IQ", "IQN"], fg.args
        assert fg.attrs() == {"clocked_on": ck, "next_state": d, "clear": f"!{rb}"}, (cn, cell, fg.attrs())
        ps = lb.pins(cg)
        assert sorted(ps) == sorted((d, ck, rb, q)), sorted(ps)
        assert ps[q].attr("function") == "IQ" and ps[q].attr("direction") == "output"
        assert ps[ck].attr("clock") == "true"
        assert all(ps[p].attr("direction") == "input" for p in (d, ck, rb))


def test_flop_clk_to_q():
    """Q's rising_edge arc from CLK (non_unate): cell_rise, rise_transition,
    cell_fall, fall_transition on the specification's slew x load grid,
    every value positive, delays growing with the load."""
    L = _spec()["liberty"]
    for (cn, cell), (_, cg) in _cells().items():
        d, ck, rb, q = _pins(cell)
        t = _timings(cg, q, "rising_edge", ck)
        assert t.attrs()["timing_sense"] == "non_unate", t.attrs()
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tab = lb.table(t.group(k))
            assert tab.index_1 == L["slew_index_ns"] and tab.index_2 == L["load_index_pf"], (cn, cell, k)
            assert all(x > 0 for r in tab.values for x in r), (cn, cell, k)
            assert all(r[-1] > r[0] for r in tab.values), (cn, cell, k)


def test_flop_reset_to_q():
    """Q's clear arc from RESET_B (positive_unate): cell_fall and
    fall_transition only (Q falls), on the delay grid, positive."""
    L = _spec()["liberty"]
    for (cn, cell), (_, cg) in _cells().items():
        d, ck, rb, q = _pins(cell)
        t = _timings(cg, q, "clear", rb)
        assert t.attrs()["timing_sense"] == "positive_unate", t.attrs()
        assert [g.type for g in t.groups()] == ["cell_fall", "fall_transition"], [g.type for g in t.groups()]
        for k in ("cell_fall", "fall_transition"):
            tab = lb.table(t.group(k))
            assert tab.index_1 == L["slew_index_ns"] and tab.index_2 == L["load_index_pf"]
            assert all(x > 0 for r in tab.values for x in r), (cn, cell, k)
        assert len(lb.pins(cg)[q].groups("timing")) == 2


def _constraint_table_ok(t, names, idx):
    assert [g.type for g in t.groups()] == list(names), [g.type for g in t.groups()]
    for k in names:
        tab = lb.table(t.group(k))
        assert tab.index_1 == idx and tab.index_2 == idx, k
        assert len(tab.values) == len(idx) and all(len(r) == len(idx) for r in tab.values)


def test_flop_setup_hold():
    """D's setup_rising and hold_rising from CLK, each with rise_constraint
    (D rising) and fall_constraint on the flip-flop constraint template
    (index: the specification's [flop] constraint_slew_index_ns), and no
    other timing group on D."""
    idx = _spec()["flop"]["constraint_slew_index_ns"]
    for (cn, cell), (lib, cg) in _cells().items():
        d, ck, rb, q = _pins(cell)
        assert sorted(t.attrs()["timing_type"] for t in lb.pins(cg)[d].groups("timing")) == \
            ["hold_rising", "setup_rising"]
        for ttype in ("setup_rising", "hold_rising"):
            _constraint_table_ok(_timings(cg, d, ttype, ck), ("rise_constraint", "fall_constraint"), idx)
        tmpl = {g.args[0]: g for g in lib.groups("lu_table_template")}
        n = len(idx)
        g = tmpl[flop.CONSTRAINT_TEMPLATE.format(n=n)]
        assert g.attrs() == {"variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition"}
        assert lb.numbers(",".join(g.complexes("index_1")[0].args)) == idx


def test_flop_recovery_removal():
    """RESET_B's recovery_rising and removal_rising from CLK, each one
    rise_constraint (RESET_B rising) on the constraint template."""
    idx = _spec()["flop"]["constraint_slew_index_ns"]
    for (cn, cell), (_, cg) in _cells().items():
        d, ck, rb, q = _pins(cell)
        for ttype in ("recovery_rising", "removal_rising"):
            _constraint_table_ok(_timings(cg, rb, ttype, ck), ("rise_constraint",), idx)


def test_flop_pulse_widths():
    """min_pulse_width of CLK (rise_constraint: high, fall_constraint: low)
    and of RESET_B (fall_constraint: low), each a 1-D table over the
    pin's transition; every value positive."""
    idx = _spec()["flop"]["constraint_slew_index_ns"]
    for (cn, cell), (_, cg) in _cells().items():
        d, ck, rb, q = _pins(cell)
        for pin, names in ((ck, ("rise_constraint", "fall_constraint")), (rb, ("fall_constraint",))):
            t = _timings(cg, pin, "min_pulse_width", pin)
            assert [g.type for g in t.groups()] == list(names)
            for k in names:
                g = t.group(k)
                assert lb.numbers(",".join(g.complexes("index_1")[0].args)) == idx
                vals = lb.numbers(g.complexes("values")[0].args[0])
                assert len(vals) == len(idx) and all(x > 0 for x in vals), (cn, cell, pin, k, vals)


def test_flop_input_capacitance():
    """D, CLK and RESET_B: capacitance the mean of rise_capacitance and
    fall_capacitance, all positive and below 1 pF; max_transition the
    specification's."""
    s = _spec()
    for (cn, cell), (_, cg) in _cells().items():
        d, ck, rb, q = _pins(cell)
        for pin in (d, ck, rb):
            a = lb.pins(cg)[pin].attrs()
            cr, cf, c = float(a["rise_capacitance"]), float(a["fall_capacitance"]), float(a["capacitance"])
            assert 0 < cr < 1 and 0 < cf < 1, (cn, cell, pin, a)
            assert abs(c - (cr + cf) / 2) <= 1e-5 * c, (cn, cell, pin, a)
            assert float(a["max_transition"]) == s["liberty"]["max_transition_ns"]


def test_flop_leakage_states():
    """Twelve leakage states with `when` over CLK, D, RESET_B, Q (RESET_B =
    0 forces Q = 0: the kit's sg13g2_dfrbpq_1 set), cell_leakage_power
    their mean."""
    for (cn, cell), (_, cg) in _cells().items():
        pins = _pins(cell)
        st = lb.leakage_by_state(cg)
        want = sorted(flop.when_text(pins, x) for x in flop.states())
        assert sorted(st) == want and len(want) == 12, sorted(st)
        mean = sum(st.values()) / 12
        assert abs(float(cg.attr("cell_leakage_power")) - mean) <= 1e-5 * mean, (cn, cell)
        assert all(v >= 0 for v in st.values())


# Bound on the DICE flip-flop's supply current under reset: the leakage of its
# twelve states on the extracted netlist is 4-8 pA at typical and 0.3-0.6 nA at
# slow, the fight of its former clock inverter (CKB = !CLK, the master's pass
# transistors writing D = 1 against the reset devices while CLK = 0) 0.44 mA
# at typical and 0.26 mA at slow: the bound lies 1000 times below the fight.
# This test's own transient on the schematic read 1.1-1.3 nA at typical and
# 1.9-2.2 nA at slow (its mean over 28-30 ns, the nodes still settling).
DICE_FF = "apron_dice_dfrq_1"
RESET_I_MAX_A = 1e-7


def _reset_currents(cdl_text, d):
    """{corner: {state: A}} of the DICE flip-flop's schematic under reset: a
    transient per corner with one instance per (CLK, D), each with its own
    VDD source; CLK and D held, RESET_B high, then low from 1 ns; the mean
    VDD current over the last 2 ns of 30 ns (no .nodeset: the operating
    point at RESET_B = 1 is the solver's, and reset must win from it)."""
    sys.path.insert(0, str(ROOT / "tests" / "cases" / "sim"))
    import schematic
    d.mkdir(parents=True, exist_ok=True)
    cdl = d / "apron.cdl"
    cdl.write_text(cdl_text)
    bench = d / f"tb_{DICE_FF}.spice"
    bench.write_text(schematic.bench_text(DICE_FF, cdl=cdl))
    dp, ck, rb, q = _pins(DICE_FF)
    ports = schematic.bench_text(DICE_FF, cdl=cdl).splitlines()[0].split()[2:]
    out = {}
    for c in _corners():
        v = c.vdd
        lines = [ng.header(c, f"DICE flip-flop supply current under reset ({c.name})"), f".include {bench}"]
        states = [(ckv, dv) for ckv in (0, 1) for dv in (0, 1)]
        for j, (ckv, dv) in enumerate(states):
            nodes = {"VSS": "0", "VDD": f"vdd{j}", ck: f"ck{j}", dp: f"d{j}", rb: f"rb{j}", q: f"q{j}"}
            lines += [f"Vdd{j} vdd{j} 0 DC {v:g}", f"Vck{j} ck{j} 0 DC {ckv * v:g}", f"Vd{j} d{j} 0 DC {dv * v:g}",
                      f"Vrb{j} rb{j} 0 PWL(0 {v:g} 1n {v:g} 1.1n 0)",
                      f"X{j} " + " ".join(nodes[p] for p in ports) + f" tb_{DICE_FF}",
                      f".meas tran i{j} AVG i(Vdd{j}) FROM=28n TO=30n",
                      f".meas tran q{j} AVG v(q{j}) FROM=28n TO=30n"]
        lines += [".option method=gear", ".tran 10p 30n", ".end", ""]
        r = ng.simulate("\n".join(lines), d / c.name, name="reset", raw=False)
        out[c.name] = {}
        for j, (ckv, dv) in enumerate(states):
            assert abs(r.meas[f"q{j}"]) < 0.05 * v, (c.name, ckv, dv, r.meas[f"q{j}"])
            st = flop.when_text(_pins(DICE_FF), (ckv, dv, 0, 0))
            out[c.name][st] = -r.meas[f"i{j}"]
    return out


def test_dice_flop_reset_draws_leakage_only():
    """The DICE flip-flop under reset, on its schematic (cdl/apron.cdl) by a
    transient of its own (not the characteriser's operating point): in each
    of the four reset states and at each corner the supply current is below
    RESET_I_MAX_A, and so is each reset state's leakage_power / VDD in the
    committed Liberty. A copy of the schematic with the former clock
    inverter (CKB = !CLK: MNCR and MPCR taken out, MPCK's source on VDD)
    exceeds it in the state !CLK&D&!RESET_B&!Q alone, at each corner."""
    d = test_dir("ffchar", "dice_reset")
    text = (ROOT / "cdl" / "apron.cdl").read_text()
    got = _reset_currents(text, d / "fixed")
    for cn, per in got.items():
        for st, i in per.items():
            assert abs(i) < RESET_I_MAX_A, (cn, st, i)
            print(f"    {cn} {st}: {i:.3e} A")
    for (cn, cell), (_, cg) in _cells().items():
        if cell != DICE_FF:
            continue
        vdd = ng.corner(cn).vdd
        import characterise
        unit = characterise.units(_spec())["power"]
        for st, w in lb.leakage_by_state(cg).items():
            if "!RESET_B" in st:
                assert w * unit / vdd < RESET_I_MAX_A, (cn, st, w)
    old = text.replace("MNCR CKB R VSS VSS sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1\n", "")
    old = old.replace("MPCR PCK R VDD VDD sg13_hv_pmos m=1 w=2.0u l=0.45u ng=1\n", "")
    old = old.replace("MPCK CKB CLK PCK VDD sg13_hv_pmos", "MPCK CKB CLK VDD VDD sg13_hv_pmos")
    import re
    assert old.count("MPCK CKB CLK VDD VDD") == 1 and not re.search(r"^MNCR |^MPCR ", old, re.M)
    bad = _reset_currents(old, d / "inverter")
    for cn, per in bad.items():
        over = sorted(st for st, i in per.items() if abs(i) >= RESET_I_MAX_A)
        assert over == ["!CLK&D&!RESET_B&!Q"], (cn, per)
        print(f"    former inverter, {cn}: {over[0]} draws {per[over[0]]:.3e} A")


def test_flop_internal_power():
    """Q's internal_power from CLK (rise_power, fall_power) and from RESET_B
    (fall_power: Q falls on a clear) on the energy grid; CLK's energies
    positive."""
    L = _spec()["liberty"]
    for (cn, cell), (_, cg) in _cells().items():
        d, ck, rb, q = _pins(cell)
        pw = lb.internal_power_of(cg, q, ck)
        for k in ("rise_power", "fall_power"):
            tab = lb.table(pw.group(k))
            assert tab.index_1 == L["slew_index_ns"] and tab.index_2 == L["load_index_pf"]
            assert all(x > 0 for r in tab.values for x in r), (cn, cell, k)
        pr = lb.internal_power_of(cg, q, rb)
        assert [g.type for g in pr.groups()] == ["fall_power"]
        lb.table(pr.group("fall_power"))


def test_flop_header_states_the_criterion():
    """The header comment states the flip-flop criterion with the
    specification's [flop] numbers."""
    p = _spec()["flop"]
    for c in _corners():
        text = (ROOT / c.liberty).read_text()
        head = text[:text.index("library (")]
        for w in ("Constraint criterion (capture, spec [flop])",
                  f"{p['capture_settle_ns']:g} ns to {p['capture_settle_ns'] + p['capture_window_ns']:g} ns",
                  f"Bisection by {p['bisection_steps']} halvings", f"setup\n * {p['setup_bracket_ns']}",
                  "setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width",
                  "clear"):
            assert w in head, (w, head)


def test_opensta_reads_the_flops():
    """OpenSTA reads each committed file with no warning and lists both
    flip-flops."""
    d = test_dir("ffchar", "sta")
    for c in _corners():
        assert libcheck.sta_read(ROOT / c.liberty, d / c.name) == [], c.name
        text = (d / c.name / f"read_{Path(c.liberty).stem}.log").read_text()
        for cell in _flops():
            assert f"APRON_CELL {cell}" in text, (cell, text)


# ---- libcheck on planted copies ----------------------------------------------------------------

def _libcheck_against_committed(d, cn):
    """libcheck of the copy in d (as the committed file) against the
    committed file (as the regenerated one) at one corner."""
    return libcheck.check(committed_dir=d, regen_dir=ROOT / "lib", corner_names=[cn], rundir=d / "run")


def test_libcheck_names_a_missing_flop_entry():
    """A copy without apron_dfrq_1's hold_rising group (typical) and one
    without apron_dice_dfrq_1's clear arc (slow): libcheck fails, naming
    the cell and the group's timing_type."""
    for name, cn, cell, header in (("nohold", "typical", "apron_dfrq_1", "timing_type : hold_rising;"),
                                   ("noclear", "slow", "apron_dice_dfrq_1", "timing_type : clear;")):
        d = _copies(name)
        p = _lib_file(d, cn)
        text = p.read_text()
        a, b = _cell_span(text, cell)
        k = text.index(header, a, b)
        g0 = text.rindex("      timing () {", a, k)
        g1 = text.index("\n      }\n", k) + len("\n      }\n")
        p.write_text(text[:g0] + text[g1:])
        detail = expect_judged_fail(_libcheck_against_committed, d, cn,
                                    names=(f"cell({cell})", "structure", header.split(": ")[1].rstrip(";")))
        print(f"    {name}: {detail[:200]}")


def test_libcheck_names_a_garbled_flop_entry():
    """A copy whose apron_dice_dfrq_1 setup_rising rise_constraint
    (typical) has one value 2 % off, one whose apron_dfrq_1 ff group has
    its next_state changed, and one with text that does not parse inside
    the flip-flop's cell: libcheck fails (judged for the first two, naming
    the cell), or cannot run (the third)."""
    d = _copies("garble_value")
    p = _lib_file(d, "typical")
    text = p.read_text()
    a, b = _cell_span(text, "apron_dice_dfrq_1")
    k = text.index("timing_type : setup_rising;", a, b)
    v = text.index('values ( \\\n', text.index("rise_constraint (", k)) + len('values ( \\\n')
    q0 = text.index('"', v) + 1
    q1 = text.index(",", q0)
    x = float(text[q0:q1])
    p.write_text(text[:q0] + repr(x * 1.02 if x else 0.1) + text[q1:])
    detail = expect_judged_fail(_libcheck_against_committed, d, "typical",
                                names=("cell(apron_dice_dfrq_1)", "setup_rising", "rise_constraint"))
    print(f"    value: {detail[:200]}")
    d = _copies("garble_ff")
    p = _lib_file(d, "slow")
    text = p.read_text()
    a, b = _cell_span(text, "apron_dfrq_1")
    k = text.index('next_state : "D";', a, b)
    p.write_text(text[:k] + 'next_state : "CLK";' + text[k + len('next_state : "D";'):])
    expect_judged_fail(_libcheck_against_committed, d, "slow", names=("cell(apron_dfrq_1)", "next_state"))
    d = _copies("garble_text")
    p = _lib_file(d, "typical")
    text = p.read_text()
    a, b = _cell_span(text, "apron_dfrq_1")
    k = text.index("ff (", a, b)
    p.write_text(text[:k] + "ff ( {{ ;" + text[k + 4:])
    msg = expect_gate_error(_libcheck_against_committed, d, "typical")
    assert "typical" in msg, msg


# ---- the specification's [flop] ------------------------------------------------------------------

def test_flop_spec_checks():
    """spec [flop]: every bracket holds pass end > fail end; the tolerance
    lies above every bracket's resolution (width / 2^bisection_steps);
    copies with a reversed bracket, a missing key, an index that does not
    increase, and a tolerance equal to the resolution cannot run, naming
    the key; a tolerance just above it passes."""
    s = _spec()
    p = flop.params(s)
    steps = int(p["bisection_steps"])
    for key in set(flop.BRACKETS.values()):
        lo, hi = p[key]
        assert hi > lo and p["constraint_tol_ns"] > (hi - lo) / 2 ** steps, key
    widest = max((p[k][1] - p[k][0]) for k in set(flop.BRACKETS.values()))
    res = widest / 2 ** steps
    cases = [("setup_bracket_ns", [p["setup_bracket_ns"][1], p["setup_bracket_ns"][0]], "setup_bracket_ns"),
             ("constraint_tol_ns", res, "is not above the bisection resolution"),
             ("constraint_slew_index_ns", [2.0, 0.05], "does not increase"),
             ("bisection_steps", 0, "at least 1"),
             ("hold_bracket_ns", None, "lacks ['hold_bracket_ns']")]
    for key, val, want in cases:
        s2 = copy.deepcopy(s)
        if val is None:
            del s2["flop"][key]
        else:
            s2["flop"][key] = val
        msg = expect_gate_error(flop.params, s2)
        assert want in msg, (key, msg)
    s2 = copy.deepcopy(s)
    s2["flop"]["constraint_tol_ns"] = res * 1.001
    flop.params(s2)
    s2 = copy.deepcopy(s)
    del s2["flop"]
    assert "spec [flop] missing" in expect_gate_error(flop.params, s2)


def test_flop_storage_stages_from_the_spec():
    """spec [flop.nodes] names every storage node of spec [storage.<cell>]
    once with a stage; the steady-state values follow the rules (slave = Q;
    master = D while CLK = 0, Q while CLK = 1; under reset the slave 0 and
    the master left to the solver); an entry with a node missing or a
    stage misspelt cannot run, naming the cell."""
    s = _spec()
    for cell in _flops():
        tab = s["flop"]["nodes"][cell]
        assert sorted(tab) == sorted(s["storage"][cell]["nodes"])
    assert flop.stage_values((0, 1, 1, 0)) == {"master": 1, "slave": 0}
    assert flop.stage_values((1, 1, 1, 0)) == {"master": 0, "slave": 0}
    assert flop.stage_values((1, 0, 1, 1)) == {"master": 1, "slave": 1}
    assert flop.stage_values((0, 1, 0, 0)) == {"master": None, "slave": 0}
    assert flop.stage_values((0, 1, 0, 0), True) == {"master": 0, "slave": 0}
    assert flop.stage_values((1, 0, 0, 0), True) == {"master": 0, "slave": 0}
    assert flop.stage_values((0, 1, 1, 0), True) == {"master": 1, "slave": 0}
    assert flop.resets_master("apron_dice_dfrq_1", s) and not flop.resets_master("apron_dfrq_1", s)
    net = ROOT / "run" / "pex" / "tb_apron_dfrq_1" / "tb_apron_dfrq_1_pex.spice"
    if not net.is_file():
        import pex
        from helpers import main_build
        main_build()
        net = pex.extract("tb_apron_dfrq_1", outdir=test_dir("ffchar", "pex"))
    got = flop.stage_nodes("apron_dfrq_1", net, s)
    assert [(n.split(".")[-1], st, inv) for n, st, inv in got] == [
        ("M0", "master", False), ("M1", "master", True), ("S0", "slave", True), ("S1", "slave", False)], got
    for edit, want in ((lambda t: t.pop("S1"), "spec [flop.nodes] names"),
                       (lambda t: t.update(S1="slav"), "each node is one of"),
                       (lambda t: t.update(M0="slave", M1="!slave"), "names no master node")):
        s2 = copy.deepcopy(s)
        edit(s2["flop"]["nodes"]["apron_dfrq_1"])
        msg = expect_gate_error(flop.stage_nodes, "apron_dfrq_1", net, s2)
        assert "apron_dfrq_1" in msg and want in msg, msg


# ---- the benches' stimuli ------------------------------------------------------------------------

def _cross(points, level, t_from=0.0):
    """First crossing time (ns) of `level` in a PWL point list after t_from."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 < t_from or v0 == v1:
            continue
        if min(v0, v1) <= level <= max(v0, v1):
            tx = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if tx >= t_from:
                return tx
    return None


def test_flop_stimuli_cross_where_the_criterion_says():
    """For each constraint kind at every table point and a positive and a
    negative value: the 50 % crossings of the bench's waveforms lie where
    the criterion puts them (setup: D's `value` before CLK's; hold: D's
    `value` after; recovery: RESET_B's `value` before CLK's; removal:
    `value` after; a pulse: its two crossings `value` apart), the starting
    state is the criterion's, the expected Q is the new value (setup,
    recovery), the old (hold), 0 (removal, reset pulse) or v (clock
    pulses), and the judge window starts capture_settle_ns after the later
    crossing."""
    s = _spec()
    L, p = s["liberty"], flop.params(s)
    v = 3.3
    mid = v / 2
    settle = p["capture_settle_ns"]
    for kind in flop.KINDS:
        for pt in flop.constraint_points(kind, p):
            for value in (0.3, -0.2):
                w, start, want, w0 = flop.stimulus(kind, pt, value, v, L, p)
                for key in ("ck", "d", "rb"):
                    assert all(b[0] >= a[0] for a, b in zip(w[key], w[key][1:])), (kind, key)
                    assert w[key][0][1] == start[{"ck": 0, "d": 1, "rb": 2}[key]] * v
                tck = _cross(w["ck"], mid)
                if kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
                    td = _cross(w["d"], mid)
                    d0 = 0 if kind.endswith("rise") else 1
                    lead = td - tck if kind.startswith("hold") else tck - td
                    assert abs(lead - value) < 1e-9, (kind, pt, value, tck, td)
                    assert start == (0, d0, 1, d0 if kind.startswith("setup") else 1 - d0)
                    assert want == (1 - d0 if kind.startswith("setup") else d0)
                    assert abs(w0 - (max(tck, td) + settle)) < 1e-9
                elif kind in ("recovery", "removal"):
                    tr = _cross(w["rb"], mid)
                    lead = tck - tr if kind == "recovery" else tr - tck
                    assert abs(lead - value) < 1e-9, (kind, value)
                    assert start == (0, 1, 0, 0) and want == (1 if kind == "recovery" else 0)
                    assert abs(w0 - (max(tck, tr) + settle)) < 1e-9
                else:
                    key = "rb" if kind == "mpw_reset" else "ck"
                    a = _cross(w[key], mid)
                    b = _cross(w[key], mid, a + 1e-9) if a is not None else None
                    if value > 0:
                        assert a is not None and b is not None and abs((b - a) - value) < 1e-9, (kind, value)
                        assert abs(w0 - (b + settle)) < 1e-9
                    r = latch.ramp(p["constraint_slew_index_ns"][pt[0]], L)
                    if value < 0 and -value < r:
                        peak = max(x for _, x in w[key]) if kind == "mpw_high" else min(x for _, x in w[key])
                        # the tip of a negative-width pulse stays short of 50 %
                        assert (peak < mid) if kind == "mpw_high" else (peak > mid), (kind, value, peak)
                    if kind == "mpw_high":
                        assert start == (0, pt[1], 1, 1 - pt[1]) and want == pt[1]
                    elif kind == "mpw_low":
                        assert start == (1, pt[1], 1, 1 - pt[1]) and want == pt[1]
                    else:
                        assert start == (pt[1], 1, 1, 1) and want == 0


def test_flop_leakage_states_are_the_kits_twelve():
    """states(): every (CLK, D, RESET_B, Q) but Q = 1 under reset, twelve."""
    st = flop.states()
    assert len(st) == 12 and len(set(st)) == 12
    assert all(not (rb == 0 and q == 1) for _, _, rb, q in st)
    assert flop.when_text(("D", "CLK", "RESET_B", "Q"), (1, 0, 1, 1)) == "CLK&!D&RESET_B&Q"


# ---- pickers on unequal inputs, both orders -------------------------------------------------------

def test_flop_pickers_greatest_both_orders():
    """The greater of the two cases of each pulse width (mpw_values), of the
    two clock phases of the clear arc (worst_phase: delay, transition and
    energy each), and common.greatest itself, on unequal inputs in both
    orders; and the Liberty writer writes the greater."""
    import characterise
    import cellinfo
    n = 2
    for a, b in ((0.2, 0.3), (0.3, 0.2)):
        for kind in ("mpw_high", "mpw_low", "mpw_reset"):
            cons = {kind: {(i, v): (a if v == 1 else b) for i in range(n) for v in (1, 0)}}
            assert flop.mpw_values(cons, kind, n) == [0.3] * n, (kind, a, b)
        assert common.greatest([a, b]) == 0.3
        ph = [{"cell_fall": a, "fall_transition": b, "fall_power": a},
              {"cell_fall": b, "fall_transition": a, "fall_power": b}]
        w = flop.worst_phase(ph)
        assert (w["cell_fall"], w["fall_transition"], w["fall_power"]) == (0.3, 0.3, 0.3), w
    expect_gate_error(common.greatest, [])
    s = _spec()
    c = ng.corner("typical")
    d = test_dir("ffchar", "writer")
    for k, (mpw, clear) in enumerate((((0.2, 0.3), (1e-10, 2e-10)), ((0.3, 0.2), (2e-10, 1e-10)))):
        data = t40._synthetic_data([c], (1e-15, 1e-15), (1e-12, 1e-12))
        for cell in _flops():
            data[cell]["typical"] = t40._synthetic_flop(cell, (1e-15, 1e-15), (1e-12, 1e-12), mpw, clear)
        p = d / f"w{k}.lib"
        characterise.write_liberty(p, c, s, data, cellinfo.lef_sizes(), "ngspice-test")
        cg = lb.cells(lb.parse(p))["apron_dfrq_1"]
        for pin, names in (("CLK", ("rise_constraint", "fall_constraint")), ("RESET_B", ("fall_constraint",))):
            t = _timings(cg, pin, "min_pulse_width", pin)
            for nm in names:
                assert lb.numbers(t.group(nm).complexes("values")[0].args[0]) == [0.3] * n, (k, pin, nm)
        tc = lb.table(_timings(cg, "Q", "clear", "RESET_B").group("cell_fall"))
        assert all(x == 0.2 for r in tc.values for x in r), (k, tc.values)


# ---- the Verilog models ------------------------------------------------------------------------

def test_flop_verilog_specify_from_the_liberty():
    """The committed models of both flip-flops: (posedge CLK => (Q +: D))
    and (negedge RESET_B => (Q +: 1'b0)) at the Verilog point of the
    typical file, and the nine timing checks at their tables' limits."""
    mods = verilog.read_models(verilog.VERILOG)
    lib = lb.parse(ROOT / ng.corner("typical").liberty)
    i, j = verilog.POINT
    for cell in _flops():
        d, ck, rb, q = _pins(cell)
        cg = lb.cells(lib)[cell]
        m = mods[cell]
        tc = _timings(cg, q, "rising_edge", ck)
        tr = _timings(cg, q, "clear", rb)
        f = verilog.fmt_delay
        r_, f_ = f(lb.table(tc.group("cell_rise")).at(i, j)), f(lb.table(tc.group("cell_fall")).at(i, j))
        c_ = f(lb.table(tr.group("cell_fall")).at(i, j))
        assert sorted(m["paths"]) == sorted([(f"posedge {ck}", q, r_, f_), (f"negedge {rb}", q, c_, c_)]), m["paths"]
        checks = {(x[0], x[1]) for x in m["checks"]}
        assert checks == {("setup", (f"posedge {d}", f"posedge {ck}")), ("setup", (f"negedge {d}", f"posedge {ck}")),
                          ("hold", (f"posedge {ck}", f"posedge {d}")), ("hold", (f"posedge {ck}", f"negedge {d}")),
                          ("recovery", (f"posedge {rb}", f"posedge {ck}")),
                          ("removal", (f"posedge {rb}", f"posedge {ck}")),
                          ("width", (f"posedge {ck}",)), ("width", (f"negedge {ck}",)),
                          ("width", (f"negedge {rb}",))}, checks
        where = {("setup", f"posedge {d}"): (d, "setup_rising", ck, "rise_constraint"),
                 ("setup", f"negedge {d}"): (d, "setup_rising", ck, "fall_constraint"),
                 ("hold", f"posedge {d}"): (d, "hold_rising", ck, "rise_constraint"),
                 ("hold", f"negedge {d}"): (d, "hold_rising", ck, "fall_constraint"),
                 ("recovery", f"posedge {rb}"): (rb, "recovery_rising", ck, "rise_constraint"),
                 ("removal", f"posedge {rb}"): (rb, "removal_rising", ck, "rise_constraint"),
                 ("width", f"posedge {ck}"): (ck, "min_pulse_width", ck, "rise_constraint"),
                 ("width", f"negedge {ck}"): (ck, "min_pulse_width", ck, "fall_constraint"),
                 ("width", f"negedge {rb}"): (rb, "min_pulse_width", rb, "fall_constraint")}
        for chk, args, lim in m["checks"]:
            pin, ttype, rel, tname = where[(chk, args[1] if chk == "hold" else args[0])]
            g = _timings(cg, pin, ttype, rel).group(tname)
            vals = [x for r in g.complexes("values")[0].args for x in lb.numbers(r)]
            # the limit is the table's greatest value, 0 if negative (computed here, by sorting)
            assert lim == f(max(0.0, sorted(vals)[-1])), (cell, chk, args, lim, vals)


def test_flop_verilog_faults_named():
    """Copies of the committed models and of the typical Liberty: a
    flip-flop's $recovery limit changed, its reset path's delay changed,
    its clear arc's cell_fall doubled in the Liberty (model unchanged):
    the Verilog gate fails naming the cell and the entry."""
    d = test_dir("ffchar", "verilog")
    text = verilog.VERILOG.read_text()
    a = text.index("module apron_dice_dfrq_1 (")
    k = text.index("$recovery(", a)
    e = text.index(");", k)
    lim = text[text.rindex(",", k, e) + 1:e].strip()
    v1 = d / "recovery.v"
    v1.write_text(text[:k] + text[k:e].replace(lim, f"{float(lim) + 0.5:.3f}") + text[e:])
    expect_judged_fail(verilog.check, vfile=v1, rundir=d / "r1",
                       names=("apron_dice_dfrq_1: $recovery(posedge RESET_B, posedge CLK)",))
    k = text.index("(negedge RESET_B => (Q +: 1'b0)) = (", text.index("module apron_dfrq_1 ("))
    e = text.index(");", k)
    v2 = d / "reset_path.v"
    v2.write_text(text[:k] + "(negedge RESET_B => (Q +: 1'b0)) = (9.999, 9.999" + text[e:])
    expect_judged_fail(verilog.check, vfile=v2, rundir=d / "r2",
                       names=("apron_dfrq_1: (negedge RESET_B => Q)",))
    lp = d / "typ.lib"
    lt = (ROOT / ng.corner("typical").liberty).read_text()
    a, b = _cell_span(lt, "apron_dfrq_1")
    k = lt.index("timing_type : clear;", a, b)
    lp.write_text(lt[:k] + "timing_type : clear;" + lt[k + len("timing_type : clear;"):])
    tab = lb.table(_timings(lb.cells(lb.parse(lp))["apron_dfrq_1"], "Q", "clear", "RESET_B").group("cell_fall"))
    i, j = verilog.POINT
    old = tab.values[i][j]
    rows = [list(r) for r in tab.values]
    rows[i][j] = 2 * old
    s0 = lt.index("cell_fall (", k)
    v0 = lt.index("values (", s0)
    v1_ = lt.index(");", v0)
    body = "values ( \\\n" + ", \\\n".join('            "' + ", ".join(repr(x) for x in r) + '"' for r in rows) \
        + " \\\n          );"
    lp.write_text(lt[:v0] + body + lt[v1_ + 2:])
    expect_judged_fail(verilog.check, lib_path=lp, rundir=d / "r3",
                       names=("apron_dfrq_1: (negedge RESET_B => Q)", "Liberty gives"))


# ---- the cell report ------------------------------------------------------------------------------

def test_flop_report_rows_and_comparison():
    """reports/cells.md (remade here): each flip-flop beside sg13g2_dfrbp_1
    with its CLK->Q at index_1[1] x index_2[1] equal to the committed
    Liberty's (read here); the comparison table's area ratio equals the LEF
    sizes' ratio (read here with a plain line match), and its critical
    charge row says "not measured yet" exactly when reports/qcrit.md has no
    flip-flop row."""
    import re
    import report
    text = report.render()
    assert text == (ROOT / "reports" / "cells.md").read_text(), "reports/cells.md is stale"
    lib = lb.cells(lb.parse(ROOT / ng.corner("typical").liberty))
    i, j = 1, 1
    for cell in _flops():
        row = next(l for l in text.splitlines() if l.startswith(f"| {cell} | "))
        t = _timings(lib[cell], "Q", "rising_edge", "CLK")
        cr, cf = (lb.table(t.group(k)).at(i, j) * 1e3 for k in ("cell_rise", "cell_fall"))
        assert f"CLK→Q {cr:.1f} / {cf:.1f}" in row and "sg13g2_dfrbp_1" in row, (row, cr, cf)
    lef = (ROOT / "lef" / "apron.lef").read_text()
    size = {m.group(1): float(m.group(2)) * float(m.group(3)) for m in
            re.finditer(r"^MACRO (\S+)\s*\n.*?^\s*SIZE (\S+) BY (\S+) ;", lef, re.M | re.S)}
    ratio = size["apron_dice_dfrq_1"] / size["apron_dfrq_1"]
    arow = next(l for l in text.splitlines() if l.startswith("| area µm² | "))
    assert f"| {ratio:.3f} |" in arow, (arow, ratio)
    has_ff = any(l.startswith(("| apron_dfrq_1 |", "| apron_dice_dfrq_1 |"))
                 for l in (ROOT / "reports" / "qcrit.md").read_text().splitlines())
    qrow = next(l for l in text.splitlines() if l.startswith("| least critical charge"))
    assert ("not measured yet" in qrow) == (not has_ff), qrow


def test_report_pickers_both_orders():
    """The least critical charge of a cell at one corner over the rows of
    both per-net tables of a qcrit report (storage nodes, and every other
    net; unequal values, both orders, the least in either table, at each
    corner; a "> cap" row counts only when every row holds; a net not
    struck is passed over; no row: None; a row that cannot be read, a
    missing corner column or a missing table cannot be reported), the net it
    is on, its ratio text ("> r" for a lower bound), and the ratio text
    (left out where the unhardened figure is not above 0 or the DICE one is
    negative)."""
    import report
    d = test_dir("ffchar", "qcrit")
    head = ("| cell | node | hold state | stored value | node level | junction | typical | slow |\n"
            "|---|---|---|---|---|---|---|---|\n")
    nets = ("\n| cell | net | hold state | stored value | net level | junction | typical | slow |\n"
            "|---|---|---|---|---|---|---|---|\n")
    for k, (a, b) in enumerate(((12.5, 30.0), (30.0, 12.5))):
        for where in ("node", "net"):
            p = d / f"q{k}{where}.md"
            low = (f"| apron_x | {{0}} | m | 0 | 0 | {{0}}:P | {a} | {b} |\n"
                   f"| apron_x | {{1}} | s | 1 | 1 | {{1}}:N | {b} | {a} |\n")
            high = ("| apron_x | {0} | m | 1 | 1 | {0}:N | 40.0 | > 1000 |\n"
                    "| apron_x | PS | s | 1 | 1 | none that can move it | not struck | not struck |\n")
            if where == "node":
                p.write_text(head + low.format("N0", "N1") + nets + high.format("CK"))
                names = ("N0", "N1")
            else:
                p.write_text(head + high.format("N0").splitlines()[0] + "\n" + nets + low.format("CK", "CL")
                             + high.format("CM"))
                names = ("CK", "CL")
            t = report.qcrit_least("apron_x", "typical", p)
            sl = report.qcrit_least("apron_x", "slow", p)
            want = names if a == 12.5 else names[::-1]
            assert t == (12.5, False, want[0]) and sl == (12.5, False, want[1]), (k, where, t, sl)
            assert report.qcrit_least("apron_y", "typical", p) is None
    p = d / "big.md"
    p.write_text(head + "| apron_x | N0 | m | 0 | 0 | N0:P | > 1000 | > 1000 |\n" + nets
                 + "| apron_x | N1 | m | 0 | 0 | N1:P | > 1000 | 999.5 |\n")
    assert report.qcrit_least("apron_x", "typical", p) == (1000.0, True, "N0")
    assert report.qcrit_least("apron_x", "slow", p) == (999.5, False, "N1")
    assert report.qcrit_text((1000.0, True)) == "> 1000" and report.qcrit_text((79.834, False)) == "79.83"
    assert report.qcrit_text((219.73, False, "CKB")) == "219.73 (CKB)"
    assert report.qcrit_text((1000.0, True, "X0")) == "> 1000"
    assert report.qcrit_ratio_text((1000.0, True), (80.0, False)) == "> 12.50"
    assert report.qcrit_ratio_text((100.0, False), (80.0, False)) == "1.25"
    assert report.qcrit_ratio_text((80.0, False), (100.0, False)) == "0.80"
    assert report.qcrit_ratio_text((1000.0, True), (1000.0, True)) == "–"
    p = d / "bad.md"
    p.write_text(head + "| apron_x | N0 | m | 0 | 0 | N0:P | lots | 2.0 |\n" + nets)
    assert "apron_x" in expect_gate_error(report.qcrit_least, "apron_x", "typical", p)
    assert "fast" in expect_gate_error(report.qcrit_least, "apron_x", "fast", d / "big.md")
    p = d / "onetable.md"
    p.write_text(head + "| apron_x | N0 | m | 0 | 0 | N0:P | 1.0 | 2.0 |\n")
    assert "expected 2" in expect_gate_error(report.qcrit_least, "apron_x", "typical", p)
    p = d / "notable.md"
    p.write_text("| apron_x | N0 | m | 0 | 0 | N0:P | 1.0 | 2.0 |\n")
    expect_gate_error(report.qcrit_least, "apron_x", "typical", p)
    expect_gate_error(report.qcrit_least, "apron_x", "typical", d / "none.md")
    assert report.ratio_text(2.0, 1.0) == "2.00" and report.ratio_text(1.0, 2.0) == "0.50"
    assert report.ratio_text(1.0, 0.0) == "–" and report.ratio_text(1.0, -1.0) == "–"
    assert report.ratio_text(-1.0, 1.0) == "–"


def test_bisect_points_on_a_known_boundary():
    """latch.bisect_points (the latches' and flip-flops' bisection) with a
    step function whose boundary is known (pass at or above b per point):
    the value is the final bracket's passing end, within the resolution
    above b for every point; per-point brackets (a function) are used; a
    bracket whose fail end passes, or whose pass end fails, cannot decide
    the point (GateError naming it and the table)."""
    bounds = {("setup_rise", (0, 0)): 0.123, ("hold_fall", (1, 0)): -1.7, ("mpw_low", (0, 1)): 2.9}
    brs = {k: ((-1.5, 3.5) if k[0] != "hold_fall" else (-3.5, 1.5)) for k in bounds}
    calls = []

    def step(items, d):
        calls.append(len(items))
        return [x >= bounds[pt] for pt, x in items]
    d = test_dir("ffchar", "bisect")
    got = latch.bisect_points(list(bounds), lambda pt: brs[pt], 9, step, d, "cell corner", lambda pt: "spec [flop] x")
    for pt, b in bounds.items():
        res = (brs[pt][1] - brs[pt][0]) / 2 ** 9
        assert b <= got[pt] <= b + res, (pt, got[pt], b, res)
    assert calls == [6] + [3] * 9, calls
    for bad in ((0.2, 3.5), (-1.5, 0.1)):  # the fail end passes; the pass end fails (setup_rise's boundary 0.123)
        msg = expect_gate_error(latch.bisect_points, list(bounds), lambda pt: bad if pt[0] == "setup_rise" else brs[pt],
                                9, step, d, "cell corner", lambda pt: f"spec [flop] {flop.bracket_key(pt[0])}")
        assert "('setup_rise', (0, 0))" in msg and "setup_bracket_ns" in msg, msg
