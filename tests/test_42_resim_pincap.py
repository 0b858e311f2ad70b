"""The capacitance benches of the re-simulation gate (flow/resim/capbench.py,
judged through flow/resim/resim.py): every input pin of every logic cell,
latch and flip-flop, in every state the specification's cell can hold, at
every characterised corner, against the Liberty files' rise_capacitance and
fall_capacitance (each the greatest over the states, within resim_rel on
both sides) and capacitance (the mean of the two). The benches run once per
test run (helpers.resim_measured(), shared with tests/test_40_liberty.py);
planted copies of the Liberty files in run/tests/pincap/ are judged against
them. The judge is tested on synthetic figures too: unequal states in both
orders, and each limit just past on each side. Case c-05 (clock and reset
pins in more than one state) runs its pins' decks at the case's 0.2 ns
edge."""
import ast
import re
import sys
import tomllib
from pathlib import Path

import common
import ngspice as ng
from helpers import (ROOT, case_dir, expect_gate_error, liberty_copies, liberty_file, no_liberty_reads, resim_measured,
                     resim_pex, test_dir)

sys.path.insert(0, str(ROOT / "flow" / "char"))
sys.path.insert(0, str(ROOT / "flow" / "resim"))
import capbench  # noqa: E402
import liberty as lb  # noqa: E402
import resim  # noqa: E402

STAGE = 1

C05 = "c-05-pin-capacitance-states"
# The case's edge (case.toml, "Measure": one linear edge of 0.2 ns, 20-80 %).
C05_EDGE_NS = 0.2
# The case's states (case.toml [[pin]] states, in its order) as the
# specification's states: D = Q = 0 and D = Q = 1 with G = 0, and "passes 1"
# (G = 0, D = 1, Q = 0); D = Q = 0 with RESET_B = 1, and "captures 1"
# (CLK = 0, D = 1, Q = 0); Q = 0 with CLK = D = 0, and "resets Q = 1"
# (CLK = 0, D = 1 as clocked in, RESET_B = 1, Q = 1).
C05_STATES = {("apron_latq_1", "G", "rise"): ["!D&!G&!Q", "D&!G&Q", "D&!G&!Q"],
              ("apron_dfrq_1", "CLK", "rise"): ["!CLK&!D&RESET_B&!Q", "!CLK&D&RESET_B&!Q"],
              ("apron_dice_dfrq_1", "RESET_B", "fall"): ["!CLK&!D&RESET_B&!Q", "!CLK&D&RESET_B&Q"]}


def _spec():
    return common.spec()


def _rel():
    return float(_spec()["tolerance"]["resim_rel"])


def _margin():
    return float(_spec()["tolerance"]["output_level_margin_v"])


def _corners():
    return ng.corners(characterised=True)


def _cap_cells():
    lib = _spec()["library"]
    return list(lib["logic_cells"]) + list(lib.get("latch_cells", [])) + list(lib.get("flop_cells", []))


def _measured():
    return resim_measured()


def _figs(cn, cell, measured=None):
    """(figures, level problems) of a cell's capacitance bench at corner cn."""
    r = (measured or _measured())[(cn, cell, resim.PIN_CAP)]
    return capbench.figures(dict(r, cell=cell, corner=cn), _margin())


def _greatest(cn, cell):
    """{pin: {"rise": (state, pF), "fall": (state, pF)}} of a cell's bench."""
    figs, _ = _figs(cn, cell)
    return {p: {dr: capbench.greatest_state(f[dr]) for dr in f} for p, f in figs.items()}


def _set_pin_attrs(path, cell, pin, values):
    """Set attributes (entry: value) of input pin `pin` of `cell` in a Liberty file."""
    text = Path(path).read_text()
    a = text.index(f"  cell ({cell}) {{")
    b = text.find("\n  cell (", a + 1)
    b = len(text) if b < 0 else b
    p = text.index(f"    pin ({pin}) {{", a, b)
    pe = text.find("\n    pin (", p + 1, b)
    pe = b if pe < 0 else pe
    for k, v in values.items():
        m = re.compile(rf"\n      {k} : ([^;]*);").search(text, p, pe)
        assert m, (cell, pin, k)
        text = text[:m.start(1)] + repr(v) + text[m.end(1):]
        pe += len(repr(v)) - (m.end(1) - m.start(1))
    Path(path).write_text(text)


def _bench_copy(name):
    """Copies of the committed files in run/tests/pincap/<name> with every
    input pin's rise_capacitance and fall_capacitance the bench's greatest
    and capacitance their mean, at every corner: a file the capacitance
    benches pass whatever the committed files hold."""
    d = liberty_copies("pincap", name)
    for c in _corners():
        for cell in _cap_cells():
            for pin, g in _greatest(c.name, cell).items():
                _set_pin_attrs(liberty_file(d, c.name), cell, pin,
                               {"rise_capacitance": g["rise"][1], "fall_capacitance": g["fall"][1],
                                "capacitance": (g["rise"][1] + g["fall"][1]) / 2})
    return d


def _problems(detail):
    head, rest = detail.split(": ", 1)
    probs = rest.split("; ")
    assert len(probs) == int(head.split()[0]), detail[:500]
    return probs


# ---- the benches ---------------------------------------------------------------------

def test_pincap_covers_every_pin_state_and_edge():
    """Every logic cell, latch and flip-flop has a capacitance bench at every
    characterised corner; each of its input pins (the specification's) has
    one edge from every state the specification's cell can hold (2, 6 and
    12 states), rising where the pin is 0 and falling where it is 1, each
    with a positive figure and the output at the level the specification's
    cell gives before and after the edge. The tie cells have none. Prints
    each pin's least and greatest figure per edge and their states."""
    meas = _measured()
    want_states = {"logic": 2, "latch": 6, "flop": 12}
    for c in _corners():
        for cell in _cap_cells():
            assert (c.name, cell, resim.PIN_CAP) in meas, (c.name, cell)
            e = capbench.expected(cell)
            assert len(e["states"]) == want_states[e["kind"]], (cell, e["states"])
            r = meas[(c.name, cell, resim.PIN_CAP)]
            assert sorted(r["pins"]) == sorted(e["inputs"]), (c.name, cell, sorted(r["pins"]))
            figs, probs = _figs(c.name, cell)
            assert probs == [], (c.name, cell, probs)
            for pin, f in figs.items():
                names = [capbench.state_name(st) for st in e["states"]]
                got = [st for dr in ("rise", "fall") for st, _ in f[dr]]
                assert sorted(got) == sorted(names), (c.name, cell, pin, got)
                for dr, lvl in (("rise", 0), ("fall", 1)):
                    for st, v in f[dr]:
                        assert (f"!{pin}" if lvl == 0 else pin) in st.split("&") and v > 0, (c.name, cell, pin, st, v)
                    lo = min(f[dr], key=lambda x: x[1])
                    hi = capbench.greatest_state(f[dr])
                    print(f"    {cell} {c.name} pin {pin} {dr}: {len(f[dr])} states, least {lo[1] * 1e3:.3f} fF "
                          f"({lo[0]}), greatest {hi[1] * 1e3:.3f} fF ({hi[0]})")
        for cell in _spec()["library"].get("tie_cells", []):
            assert (c.name, cell, resim.PIN_CAP) not in meas
            expect_gate_error(capbench.expected, cell)


def test_pincap_committed_liberty_agrees():
    """The committed Liberty files' input pin capacitances agree with the
    capacitance benches: rise_capacitance and fall_capacitance the greatest
    over every state, capacitance their mean, within resim_rel."""
    meas = _measured()
    for c in _corners():
        for cell in _cap_cells():
            probs, notes = resim.judge(ROOT / c.liberty, cell, meas[(c.name, cell, resim.PIN_CAP)], c.name)
            assert probs == [], (c.name, cell, probs)
            for x in notes:
                print(f"    note: {x}")


def test_pincap_stimulus_reaches_each_state():
    """The stimulus of every state ends at the state's input levels, with
    every instance's moves and edge on the same times (plan()); each pin
    has one edge per state (edges()); the output after an edge is the
    specification's cell's (next_output(): a latch follows D while G = 1; a
    flip-flop takes D at CLK's rising edge and is 0 while RESET_B = 0)."""
    for cell in _cap_cells():
        e = capbench.expected(cell)
        times = set()
        for st in e["states"]:
            init, moves, te = capbench.plan(e, st)
            times.add((te, tuple(t for t, _, _ in moves)))
            lv = dict(init)
            for _, p, x in moves:
                lv[p] = x
            assert all(lv[p] == st[p] for p in e["inputs"]), (cell, st, lv)
        assert len(times) == 1, (cell, times)
        for pin in e["inputs"]:
            eds = capbench.edges(e, pin)
            assert [st for st, _ in eds] == e["states"], (cell, pin)
            assert all((dr == "rise") == (st[pin] == 0) for st, dr in eds), (cell, pin)
    lat, ff = capbench.expected("apron_latq_1"), capbench.expected("apron_dfrq_1")
    n = capbench.next_output
    assert n(lat, {"D": 1, "G": 0, "Q": 0}, "G") == 1 and n(lat, {"D": 0, "G": 0, "Q": 1}, "G") == 0
    assert n(lat, {"D": 1, "G": 0, "Q": 0}, "D") == 0 and n(lat, {"D": 1, "G": 1, "Q": 1}, "D") == 0
    assert n(lat, {"D": 1, "G": 1, "Q": 1}, "G") == 1
    assert n(ff, {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0}, "CLK") == 1
    assert n(ff, {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1}, "CLK") == 1
    assert n(ff, {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}, "RESET_B") == 0
    assert n(ff, {"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}, "RESET_B") == 0
    assert n(ff, {"CLK": 0, "D": 0, "RESET_B": 1, "Q": 1}, "D") == 1


# ---- the judge on synthetic figures -----------------------------------------------------

def _synthetic(rise, fall):
    return {"G": {"rise": list(rise), "fall": list(fall)}}


def _lib(rise, fall, cap=None):
    return {"G": {"rise_capacitance": rise, "fall_capacitance": fall,
                  "capacitance": (rise + fall) / 2 if cap is None else cap}}


def test_pincap_greatest_on_unequal_states_both_orders():
    """rise_capacitance (and fall_capacitance) written as the lesser of two
    states fails naming the greater state, with the two states given in
    both orders; written as the greater it passes. capacitance written as
    the mean of the lesser ones fails naming both greatest states."""
    rel = _rel()
    big, small = ("!D&!G&Q", 0.0205), ("D&!G&!Q", 0.0148)
    fb, fs = ("D&G&Q", 0.0183), ("!D&G&!Q", 0.0171)
    assert capbench.greatest_state([big, small]) == big and capbench.greatest_state([small, big]) == big
    for rise in ([big, small], [small, big]):
        for fall in ([fb, fs], [fs, fb]):
            figs = _synthetic(rise, fall)
            probs, _ = capbench.judge_figures("apron_latq_1", "typical", figs, _lib(big[1], fb[1]), rel)
            assert probs == [], (rise, fall, probs)
            probs, _ = capbench.judge_figures("apron_latq_1", "typical", figs,
                                              _lib(small[1], fb[1], (big[1] + fb[1]) / 2), rel)
            assert len(probs) == 1 and probs[0].startswith(
                "apron_latq_1 typical pin G rise_capacitance: Liberty 0.0148, bench greatest 0.0205 "
                "(state !D&!G&Q of 2 states: "), probs
            probs, _ = capbench.judge_figures("apron_latq_1", "typical", figs,
                                              _lib(big[1], fs[1], (big[1] + fb[1]) / 2), rel)
            assert len(probs) == 1 and "pin G fall_capacitance: Liberty 0.0171, bench greatest 0.0183 (state D&G&Q of" \
                in probs[0], probs
            probs, _ = capbench.judge_figures("apron_latq_1", "typical", figs,
                                              _lib(big[1], fb[1], (small[1] + fs[1]) / 2), rel)
            assert len(probs) == 1 and "pin G capacitance: Liberty" in probs[0] and "state !D&!G&Q" in probs[0] \
                and "state D&G&Q" in probs[0], probs
    msg = expect_gate_error(capbench.judge_figures, "apron_latq_1", "typical", _synthetic([big], []),
                            _lib(big[1], fb[1]), rel)
    assert "pin G: no fall edge" in msg, msg


def test_pincap_limit_just_past_each_side_synthetic():
    """Each entry at greatest * (1 - rel) - eps and greatest * (1 + rel) +
    eps fails naming cell, corner, pin and entry; at greatest * (1 -+ rel)
    +- eps it passes (eps a millionth of the figure)."""
    rel = _rel()
    figs = _synthetic([("!D&!G&Q", 0.02), ("D&!G&!Q", 0.015)], [("D&G&Q", 0.018), ("!D&G&!Q", 0.017)])
    g = {"rise_capacitance": 0.02, "fall_capacitance": 0.018, "capacitance": 0.019}
    for entry, gv in g.items():
        eps = 1e-6 * gv
        for v, bad in ((gv * (1 - rel) - eps, True), (gv * (1 + rel) + eps, True), (gv * (1 - rel) + eps, False),
                       (gv * (1 + rel) - eps, False)):
            lib = {"G": dict(g, **{entry: v})}
            probs, _ = capbench.judge_figures("apron_latq_1", "slow", figs, lib, rel)
            if bad:
                assert len(probs) == 1 and probs[0].startswith(f"apron_latq_1 slow pin G {entry}: Liberty"), \
                    (entry, v, probs)
            else:
                assert probs == [], (entry, v, probs)


# ---- planted copies against the benches ---------------------------------------------------

def test_pincap_just_past_each_side_on_one_pin():
    """On copies whose every pin holds the benches' greatest figures (which
    pass), one entry of one pin of one cell at one corner set just past
    resim_rel on each side fails with that one problem, naming cell,
    corner, pin, entry and the state of the greatest; just inside it
    passes: apron_latq_1 G rise_capacitance (typical), apron_dice_dfrq_1
    RESET_B fall_capacitance (slow), apron_inv_1 A capacitance (slow)."""
    rel = _rel()
    meas = _measured()
    base = _bench_copy("bench_values")
    ok, detail = resim.check(lib_dir=base, measured=meas)
    assert ok, detail
    for cell, cn, pin, entry in (("apron_latq_1", "typical", "G", "rise_capacitance"),
                                 ("apron_dice_dfrq_1", "slow", "RESET_B", "fall_capacitance"),
                                 ("apron_inv_1", "slow", "A", "capacitance")):
        g = _greatest(cn, cell)[pin]
        gv = (g["rise"][1] + g["fall"][1]) / 2 if entry == "capacitance" else g[entry[:4]][1]
        for name, v, bad in (("below", gv * (1 - rel) * (1 - 1e-6), True), ("above", gv * (1 + rel) * (1 + 1e-6), True),
                             ("in_below", gv * (1 - rel) * (1 + 1e-6), False),
                             ("in_above", gv * (1 + rel) * (1 - 1e-6), False)):
            d = _bench_copy(f"past_{cell}_{entry}_{name}")
            _set_pin_attrs(liberty_file(d, cn), cell, pin, {entry: v})
            ok, detail = resim.check(lib_dir=d, measured=meas)
            if not bad:
                assert ok, (cell, entry, name, detail)
                continue
            probs = _problems(detail)
            assert len(probs) == 1 and probs[0].startswith(f"{cell} {cn} pin {pin} {entry}: Liberty"), (name, probs)
            if entry == "capacitance":
                assert f"state {g['rise'][0]}" in probs[0] and f"state {g['fall'][0]}" in probs[0], probs
            else:
                assert f"(state {g[entry[:4]][0]} of " in probs[0], probs


def test_pincap_planted_copies_named():
    """Copies of the committed files with one pin's entry doubled or halved,
    one pin of each kind and both corners: the capacitance bench's judge
    names cell, corner, pin and entry."""
    meas = _measured()
    for cell, pin in (("apron_buf_1", "A"), ("apron_dice_latq_1", "D"), ("apron_dfrq_1", "RESET_B")):
        for cn in ("typical", "slow"):
            for entry, f in (("rise_capacitance", 2.0), ("fall_capacitance", 0.5), ("capacitance", 2.0)):
                d = liberty_copies("pincap", f"planted_{cell}_{cn}_{entry}")
                p = liberty_file(d, cn)
                pa = lb.pins(lb.cells(lb.parse(p))[cell])[pin].attrs()
                _set_pin_attrs(p, cell, pin, {entry: float(pa[entry]) * f})
                probs, _ = resim.judge(p, cell, meas[(cn, cell, resim.PIN_CAP)], cn)
                assert any(x.startswith(f"{cell} {cn} pin {pin} {entry}: Liberty") for x in probs), (cell, cn, probs)


def test_pincap_missing_or_wrong_results_cannot_pass():
    """A measurement without one cell's capacitance bench, a bench without
    one pin, a pin without one edge's result, and a bench whose output is
    not the state's before the edge cannot decide (GateError naming cell,
    corner, pin and state); an output after the edge that is not the
    specification's is a judged problem naming the state. A Liberty copy
    without, or with a garbled, pin entry cannot be judged (naming cell,
    pin and entry)."""
    meas = _measured()
    part = dict(meas)
    part.pop(("slow", "apron_latq_1", resim.PIN_CAP))
    msg = expect_gate_error(resim.check, measured=part)
    assert "no bench result for 1 of" in msg and "pincap" in msg, msg
    lib_t = ROOT / ng.corner("typical").liberty
    r = meas[("typical", "apron_latq_1", resim.PIN_CAP)]
    msg = expect_gate_error(resim.judge, lib_t, "apron_latq_1", dict(r, pins={"D": r["pins"]["D"]}), "typical")
    assert "apron_latq_1 typical pin G: no capacitance bench result" in msg, msg
    pins = dict(r["pins"])
    pins["G"] = dict(pins["G"], m={k: v for k, v in pins["G"]["m"].items() if k != "cp2"})
    msg = expect_gate_error(resim.judge, lib_t, "apron_latq_1", dict(r, pins=pins), "typical")
    assert "apron_latq_1 typical pin G" in msg and "cp2" in msg, msg
    k = next(i for i, (st, _) in enumerate(r["pins"]["G"]["edges"]) if st == {"D": 0, "G": 0, "Q": 1})
    m = dict(r["pins"]["G"]["m"])
    m[f"vb{k}"] = r["vdd"] - 2 * _margin()
    pins["G"] = dict(r["pins"]["G"], m=m)
    msg = expect_gate_error(resim.judge, lib_t, "apron_latq_1", dict(r, pins=pins), "typical")
    assert "apron_latq_1 typical pin G rise in state !D&!G&Q" in msg and "before the edge" in msg, msg
    m = dict(r["pins"]["G"]["m"])
    m[f"va{k}"] = r["vdd"]
    pins["G"] = dict(r["pins"]["G"], m=m)
    probs, _ = resim.judge(lib_t, "apron_latq_1", dict(r, pins=pins), "typical")
    assert any("apron_latq_1 typical pin G rise in state !D&!G&Q" in x and "after the edge" in x for x in probs), probs
    d = liberty_copies("pincap", "broken")
    p = liberty_file(d, "typical")
    t = p.read_text()
    a = t.index("    pin (G) {", t.index("  cell (apron_latq_1) {"))
    k = t.index("\n      fall_capacitance : ", a)
    p.write_text(t[:k] + t[t.index("\n", k + 1):])
    msg = expect_gate_error(resim.judge, p, "apron_latq_1", r, "typical")
    assert "apron_latq_1: pin G has no fall_capacitance" in msg, msg
    k = t.index("\n      rise_capacitance : ", a)
    p.write_text(t[:k] + "\n      rise_capacitance : x" + t[k + len("\n      rise_capacitance : "):])
    msg = expect_gate_error(resim.judge, p, "apron_latq_1", r, "typical")
    assert "apron_latq_1 pin G: rise_capacitance is not a number" in msg, msg


def test_pincap_bench_reads_no_liberty():
    """The capacitance benches take their pins, states, input transition
    and load from the specification and read no Liberty file: building
    every deck of every cell, corner and pin and computing every figure
    from this run's results, with every read of a .lib file and the
    Liberty reader made to fail, succeeds; a specification with another
    least input transition or least load changes the decks."""
    import copy
    import pex
    meas = _measured()
    L = _spec()["liberty"]
    pexdir = resim_pex()
    decks = {}
    with no_liberty_reads("a capacitance bench"):
        for c in _corners():
            for cell in _cap_cells():
                net = pexdir / f"tb_{cell}" / f"tb_{cell}_pex.spice"
                ports = pex.subckt_ports(net, f"tb_{cell}")
                e = capbench.expected(cell)
                for pin in e["inputs"]:
                    decks[(c.name, cell, pin)] = capbench.deck(cell, c, net, ports, e, pin, L)
                figs, probs = _figs(c.name, cell, meas)
                assert figs and probs == []
    ramp = capbench.full_ramp(L["slew_index_ns"][0], L)
    for (cn, cell, pin), (text, eds) in decks.items():
        assert f"lasts {L['slew_index_ns'][0]:g} ns" in text and f"ramp {ramp:.6g} ns" in text, (cn, cell, pin)
        assert len(re.findall(rf"^\.meas tran qp\d+ INTEG i\(V{pin}_\d+\)", text, re.M)) == len(eds), (cn, cell, pin)
        assert text.count(f" {L['load_index_pf'][0]:g}p\n") == len(eds), (cn, cell, pin)
    L2 = copy.deepcopy(L)
    L2["slew_index_ns"] = [0.1] + L["slew_index_ns"][1:]
    L2["load_index_pf"] = [0.004] + L["load_index_pf"][1:]
    c = ng.corner("typical")
    net = pexdir / "tb_apron_latq_1" / "tb_apron_latq_1_pex.spice"
    text, _ = capbench.deck("apron_latq_1", c, net, pex.subckt_ports(net, "tb_apron_latq_1"),
                            capbench.expected("apron_latq_1"), "G", L2)
    assert "lasts 0.1 ns" in text and f"ramp {capbench.full_ramp(0.1, L2):.6g} ns" in text and " 0.004p\n" in text


def test_pincap_shares_no_measurement_code():
    """flow/resim/capbench.py imports none of the characteriser's modules
    (only the CDL reader and the Liberty reader of flow/char), and its
    figures are ngspice .meas statements of the templates written as
    source: INTEG of the pin's source over the edge's window, FIND of the
    output before and after it."""
    src = (ROOT / "flow" / "resim" / "capbench.py").read_text()
    names = set()
    for node in ast.walk(ast.parse(src)):
        if isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            names.add(node.module)
    char = {p.stem for p in (ROOT / "flow" / "char").glob("*.py")}
    assert names & char <= {"cellinfo", "liberty"}, names & char
    assert "read_raw" not in src and "numpy" not in src
    edge = (ROOT / "flow" / "resim" / "pin_cap_edge.sp").read_text()
    for pat in (r"^\.meas tran qp\$\{K\} INTEG i\(\$\{PIN_SOURCE\}\) FROM=\$\{T_EDGE\}n TO=\$\{T_END\}n$",
                r"^\.meas tran cp\$\{K\} PARAM='\$\{SIGN\}qp\$\{K\}/\$\{VDD\}'$",
                r"^\.meas tran vb\$\{K\} FIND v\(\$\{OUT_NODE\}\) AT=\$\{T_EDGE\}n$",
                r"^\.meas tran va\$\{K\} FIND v\(\$\{OUT_NODE\}\) AT=\$\{T_END\}n$"):
        assert re.search(pat, edge, re.M), pat
    assert ".tran " in (ROOT / "flow" / "resim" / "pin_cap.sp").read_text()


# ---- case c-05 --------------------------------------------------------------------------

def test_case_c05_pin_capacitance_states():
    """Case c-05 (../shared/cases/c-05-pin-capacitance-states, committed copy
    tests/fixtures): for each listed cell, pin, edge and corner the bench's
    deck at the case's 0.2 ns edge, every state; each of the case's states
    printed beside the case's figure; the bench's greatest over the case's
    states agrees with the case's greatest within resim_rel. The case's
    expected verdict on the committed Liberty: the pin's entry is not below
    that greatest by more than resim_rel, and the gate (at the table's
    least transition, every state) names no problem of the entry. A copy
    whose entry is the case's old figure (the value the Liberty held at
    bb22560) fails naming the pin, the entry and the state of the greatest
    wherever that figure lies more than resim_rel below the gate's greatest
    (apron_latq_1 G rise_capacitance at typical and slow), and passes that
    entry elsewhere."""
    rel = _rel()
    L = _spec()["liberty"]
    assert C05_EDGE_NS in L["slew_index_ns"], L["slew_index_ns"]
    d = case_dir(C05)
    case = tomllib.loads((d / "case.toml").read_text())
    assert case["pin"], d
    pexdir = resim_pex()
    meas = _measured()
    old = liberty_copies("pincap", "c05_old")
    runs = {}
    judged = []
    for p in case["pin"]:
        cell, pin, edge, cn = p["cell"], p["pin"], p["edge"], p["corner"]
        states = C05_STATES[(cell, pin, edge)]
        fig_case = p["measured_bb22560_fF"]
        assert len(states) == len(p["states"]) == len(fig_case), p
        c = ng.corner(cn)
        e = capbench.expected(cell)
        if (cell, pin, cn) not in runs:
            runs[(cell, pin, cn)] = capbench.run_pin(cell, c, pexdir / f"tb_{cell}" / f"tb_{cell}_pex.spice", e, pin,
                                                     L, test_dir("pincap", "c05", f"{cell}_{pin}_{cn}"),
                                                     slew=C05_EDGE_NS)
        figs, probs = capbench.pin_figures(e, pin, runs[(cell, pin, cn)], c.vdd, _margin(), f"{cell} {cn}")
        assert probs == [], probs
        mine = {st: v * 1e3 for st, v in figs[edge]}
        print(f"    {cell} {cn} pin {pin} {edge}, {C05_EDGE_NS:g} ns edge:")
        for st, text, fc in zip(states, p["states"], fig_case):
            print(f"      {st:22s} bench {mine[st]:8.3f} fF   case {fc:8.3f} fF   ({text})")
        for st in sorted(set(mine) - set(states)):
            print(f"      {st:22s} bench {mine[st]:8.3f} fF   (not in the case)")
        g_case, g_mine = max(fig_case), max(mine[st] for st in states)
        assert abs(g_mine - g_case) <= rel * g_case, (cell, cn, pin, g_mine, g_case)
        # the committed Liberty: not below the greatest by more than resim_rel, and the gate names nothing of it
        entry = f"{edge}_capacitance"
        lib_v = float(lb.pins(lb.cells(lb.parse(ROOT / c.liberty))[cell])[pin].attrs()[entry]) * 1e3
        gate = _greatest(cn, cell)[pin][edge]
        print(f"      Liberty {lib_v:.3f} fF; the gate's greatest ({L['slew_index_ns'][0]:g} ns, every state) "
              f"{gate[1] * 1e3:.3f} fF ({gate[0]}); the case's old figure {p['liberty_bb22560_fF']:.3f} fF")
        assert lib_v >= (1 - rel) * g_mine, (cell, cn, pin, entry, lib_v, g_mine)
        r = meas[(cn, cell, resim.PIN_CAP)]
        probs, _ = resim.judge(ROOT / c.liberty, cell, r, cn)
        assert not [x for x in probs if x.startswith(f"{cell} {cn} pin {pin} {entry}:")], probs
        _set_pin_attrs(liberty_file(old, cn), cell, pin, {entry: p["liberty_bb22560_fF"] / 1e3})
        judged.append((cell, cn, pin, entry, p["liberty_bb22560_fF"] / 1e3, gate))
    named = []
    for cell, cn, pin, entry, v, gate in judged:
        probs, _ = resim.judge(liberty_file(old, cn), cell, meas[(cn, cell, resim.PIN_CAP)], cn)
        mine = [x for x in probs if x.startswith(f"{cell} {cn} pin {pin} {entry}: Liberty {v:.6g}, ")]
        if v < (1 - rel) * gate[1]:
            assert len(mine) == 1 and f"bench greatest {gate[1]:.6g} (state {gate[0]} of " in mine[0], (cell, cn, probs)
            named.append((cell, cn, pin, entry))
            print(f"    old figure caught: {mine[0]}")
        else:
            assert mine == [], (cell, cn, pin, entry, probs)
    assert ("apron_latq_1", "typical", "G", "rise_capacitance") in named, named
    ok, detail = resim.check(lib_dir=old, measured=meas)
    assert not ok and "apron_latq_1 typical pin G rise_capacitance: Liberty 0.014866, bench greatest" in detail, \
        detail[:1000]
