"""Input capacitance from every state (flow/char/pincap.py): the states and
edges the characteriser measures, the greatest written whatever the order,
every state listed in the Liberty pin groups, and case c-05 (clock and reset
pins whose capacitance moves with the state) against the committed and the
regenerated files. The separate re-simulation of every state is judged in
tests/test_42_resim_pincap.py."""
import re
import tomllib

import common
import ngspice as ng
from helpers import ROOT, case_dir, expect_gate_error

import sys
sys.path.insert(0, str(ROOT / "flow" / "char"))
import characterise  # noqa: E402
import liberty as lb  # noqa: E402
import pincap  # noqa: E402
import test_40_liberty as t40  # noqa: E402  (the one characterisation of the test run)

STAGE = 1

LATCH = {"d": "D", "g": "G", "q": "Q"}
FLOP = {"d": "D", "ck": "CLK", "rb": "RESET_B", "q": "Q"}


def _kinds():
    """{cell: (kind, pins)} of every cell with input pins, from the specification."""
    s = common.spec()
    out = {}
    import cellinfo
    for cell in s["library"]["logic_cells"]:
        out[cell] = ("logic", {"inputs": [p for p, d in cellinfo.signal_ports(cell) if d == "input"]})
    for cell in s["library"].get("latch_cells", []):
        out[cell] = characterise.pin_roles(characterise.latch, cell, s)
    for cell in s["library"].get("flop_cells", []):
        out[cell] = characterise.pin_roles(characterise.flop, cell, s)
    return out


def test_states_and_edges():
    """The states each kind can hold (a latch with G = 1 holds Q = D, a
    flip-flop with RESET_B = 0 holds Q = 0) and each pin's edges: it rises
    from every state in which it is 0 and falls from every state in which
    it is 1."""
    assert pincap.states("logic", {"inputs": ["A"]}) == [{"A": 0}, {"A": 1}]
    ls = pincap.states("latch", LATCH)
    assert len(ls) == 6 and all(st["Q"] == st["D"] for st in ls if st["G"] == 1), ls
    fs = pincap.states("flop", FLOP)
    assert len(fs) == 12 and not any(st["RESET_B"] == 0 and st["Q"] == 1 for st in fs), fs
    counts = {(k, p): (sum(e == "rise" for _, e in pincap.edges(k, pp, p)),
                       sum(e == "fall" for _, e in pincap.edges(k, pp, p)))
              for k, pp in (("latch", LATCH), ("flop", FLOP)) for p in pincap.inputs_of(k, pp)}
    assert counts == {("latch", "D"): (3, 3), ("latch", "G"): (4, 2), ("flop", "D"): (6, 6),
                      ("flop", "CLK"): (6, 6), ("flop", "RESET_B"): (4, 8)}, counts
    for k, pp in (("latch", LATCH), ("flop", FLOP)):
        for p in pincap.inputs_of(k, pp):
            for st, e in pincap.edges(k, pp, p):
                assert e == ("rise" if st[p] == 0 else "fall"), (k, p, st, e)
    expect_gate_error(pincap.edges, "latch", LATCH, "Q")
    expect_gate_error(pincap.states, "nokind", {})


def test_setup_reaches_each_state_on_paper():
    """The written edges of each state's setup, applied to the
    specification's latch and flip-flop as logic, end in that state (the
    bench checks Q again on the extracted netlist before every measured
    edge)."""
    for kind, pp in (("latch", LATCH), ("flop", FLOP)):
        for st in pincap.states(kind, pp):
            init, ev, _ = pincap.setup(kind, pp, st, 0.1)
            lv = dict(init)
            q = st[pp["q"]] if kind == "latch" else 0          # a latch starts transparent with D = Q; a flop in reset
            master = lv[pp["d"]]
            for _, p, to in sorted(ev, key=lambda x: x[0]):
                old = lv[p]
                lv[p] = to
                if kind == "latch":
                    if lv[pp["g"]] == 1:
                        q = lv[pp["d"]]
                else:
                    if lv[pp["rb"]] == 0:
                        q = 0
                    elif p == pp["ck"] and old == 0 and to == 1:
                        q = master
                    if lv[pp["ck"]] == 0:
                        master = lv[pp["d"]]
            want = {p: v for p, v in st.items() if p != pp["q"]}
            assert {p: lv[p] for p in want} == want and q == st[pp["q"]], (kind, st, lv, q)


def test_written_is_the_greatest_in_both_orders():
    """written() and caps() give the greatest figure and its state whatever
    the order; the pin text writes it and names its state; no figure fails."""
    u = {"cap": 1e-12}
    for figs in ([("!D&!Q", 17e-15), ("D&Q", 18e-15)], [("D&Q", 18e-15), ("!D&!Q", 17e-15)]):
        assert pincap.written(figs) == (18e-15, "D&Q"), figs
        per = {"G": {"rise": figs, "fall": list(reversed(figs))}}
        assert pincap.caps(per) == {"G": (18e-15, 18e-15)}
        text = "\n".join(characterise.latch.input_cap_text("G", per["G"], u, 2.0))
        assert "rise_capacitance : 0.018;" in text and "fall_capacitance : 0.018;" in text, text
        assert "capacitance : 0.018;" in text
        assert re.search(r"rise_capacitance: the greatest \(D&Q\) over the 2 states in which G rises", text), text
    expect_gate_error(pincap.written, [])


def test_regenerated_data_has_every_state_and_writes_the_greatest():
    """The characterisation of this run: every input pin of every cell with
    inputs, at every characterised corner, measured from every state
    (pincap.edges), and the regenerated Liberty's rise_capacitance and
    fall_capacitance equal the greatest of those figures, capacitance their
    mean."""
    r = t40._char()
    kinds = _kinds()
    for c in t40._corners():
        lib = lb.cells(lb.parse(t40._regen_dir() / (ng.corner(c.name).liberty.split("/")[-1])))
        for cell, (kind, pp) in kinds.items():
            per = r["data"][cell][c.name]["cap_states"]
            assert sorted(per) == sorted(pincap.inputs_of(kind, pp)), (cell, sorted(per))
            for p in pincap.inputs_of(kind, pp):
                es = pincap.edges(kind, pp, p)
                for edge in ("rise", "fall"):
                    want = sorted(pincap.state_text(st, p) for st, e in es if e == edge)
                    assert sorted(s for s, _ in per[p][edge]) == want, (cell, p, edge)
                a = lib[cell].group("pin", p).attrs()
                g_r = max(x for _, x in per[p]["rise"]) * 1e12
                g_f = max(x for _, x in per[p]["fall"]) * 1e12
                assert abs(float(a["rise_capacitance"]) - g_r) <= 1e-5 * g_r, (cell, c.name, p)
                assert abs(float(a["fall_capacitance"]) - g_f) <= 1e-5 * g_f, (cell, c.name, p)
                assert abs(float(a["capacitance"]) - (g_r + g_f) / 2) <= 1e-5 * g_r, (cell, c.name, p)


_COMMENT = re.compile(r"/\* (rise|fall)_capacitance: (?:the greatest \(([^)]*)\) over the (\d+) states in which "
                      r"(\w+) (?:rises|falls): (.*?)|(\w+) (?:rises|falls) from its one state \(([^)]*)\): (\S+)) \*/")


def test_committed_pin_groups_list_every_state():
    """Each input pin group of the committed files lists, per edge, every
    state the specification's cell can hold with its figure, and the
    written rise_capacitance / fall_capacitance is the greatest listed;
    the header states the method."""
    kinds = _kinds()
    for c in t40._corners():
        text = (ROOT / c.liberty).read_text()
        assert "each input pin's edge from every state the" in text and "the greatest over the states" in text
        cells = lb.cells(lb.parse(ROOT / c.liberty))
        for cell, (kind, pp) in kinds.items():
            body = text[text.index(f"cell ({cell})"):]
            body = body[:body.index("\n  cell (")] if "\n  cell (" in body else body
            for p in pincap.inputs_of(kind, pp):
                g = body[body.index(f"pin ({p})"):]
                g = g[:g.index("\n    pin (")] if "\n    pin (" in g else g
                got = {}
                for m in _COMMENT.finditer(g):
                    if m.group(6):
                        got[m.group(1)] = [(m.group(7), float(m.group(8)))]
                    else:
                        assert m.group(4) == p
                        got[m.group(1)] = [(x.rsplit(" ", 1)[0], float(x.rsplit(" ", 1)[1]))
                                           for x in m.group(5).split(", ")]
                        assert len(got[m.group(1)]) == int(m.group(3))
                es = pincap.edges(kind, pp, p)
                a = cells[cell].group("pin", p).attrs()
                for edge in ("rise", "fall"):
                    want = sorted(pincap.state_text(st, p) for st, e in es if e == edge)
                    assert sorted(s for s, _ in got.get(edge, [])) == want, (c.name, cell, p, edge, got.get(edge))
                    assert float(a[f"{edge}_capacitance"]) == max(x for _, x in got[edge]), (c.name, cell, p, edge)


def test_case_c05_written_not_below_any_state():
    """Case c-05: for each pin, edge and corner it lists, the committed and
    the regenerated Liberty value is not below the greatest of the case's
    states by more than resim_rel (the case's expected verdict), nor is the
    greatest of the regenerated data's states for that pin and edge."""
    case = tomllib.loads((case_dir("c-05-pin-capacitance-states") / "case.toml").read_text())
    rel = common.spec()["tolerance"]["resim_rel"]
    r = t40._char()
    assert case["pin"], "case c-05 lists no pin"
    for row in case["pin"]:
        cn, cell, pin, edge = row["corner"], row["cell"], row["pin"], row["edge"]
        g = max(row["measured_bb22560_fF"]) * 1e-3
        for where, path in (("committed", ROOT / ng.corner(cn).liberty),
                            ("regenerated", t40._regen_dir() / ng.corner(cn).liberty.split("/")[-1])):
            v = float(lb.cells(lb.parse(path))[cell].group("pin", pin).attr(f"{edge}_capacitance"))
            print(f"c-05 {where} {cell} {cn} pin {pin} {edge}_capacitance {v:.6g} pF; the case's states "
                  f"{row['measured_bb22560_fF']} fF")
            assert v >= g * (1 - rel), (where, cell, cn, pin, edge, v, g)
        figs = [x * 1e12 for _, x in r["data"][cell][cn]["cap_states"][pin][edge]]
        assert max(figs) >= g * (1 - rel), (cell, cn, pin, edge, figs, g)


def _report_rows():
    """{(cell, pin, edge): {slew ns: (fF, state)}} of reports/pincap.md."""
    text = (ROOT / pincap.STUDY_REPORT).read_text()
    lines = [x for x in text.splitlines() if x.startswith("| ")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    assert head[:3] == ["cell", "pin", "edge"], head
    slews = [float(h.split()[0]) for h in head[3:]]
    assert slews == [float(x) for x in common.spec()["liberty"]["slew_index_ns"]], slews
    out = {}
    for x in lines[1:]:
        cells = [c.strip() for c in x.strip("|").split("|")]
        if cells[0].startswith("---"):
            continue
        vals = {}
        for s_, c in zip(slews, cells[3:]):
            m = re.fullmatch(r"([\d.]+) \(([^)]*)\)", c)
            assert m, (x, c)
            vals[s_] = (float(m.group(1)), m.group(2))
        out[(cells[0], cells[1], cells[2])] = vals
    return out


def test_report_and_docs_figures():
    """reports/pincap.md (the input-transition study): its first column,
    the table's least input transition, equals the committed typical
    file's rise_capacitance / fall_capacitance of each latch and flip-flop
    pin within 0.5 %, with the same state; the figures UNMET.md U28 and the
    README quote are the report's and the committed file's."""
    rows = _report_rows()
    s = common.spec()
    slew0 = float(s["liberty"]["slew_index_ns"][0])
    typ = ROOT / ng.corner("typical").liberty
    cells = lb.cells(lb.parse(typ))
    kinds = _kinds()
    seq = [c for c in kinds if kinds[c][0] != "logic"]
    assert sorted({k[0] for k in rows}) == sorted(seq), sorted({k[0] for k in rows})
    for (cell, pin, edge), vals in rows.items():
        v = float(cells[cell].group("pin", pin).attr(f"{edge}_capacitance")) * 1e3
        assert abs(vals[slew0][0] - v) <= 0.005 * v, (cell, pin, edge, vals[slew0], v)
    unmet = next(x for x in (ROOT / "UNMET.md").read_text().splitlines() if x.startswith("| U28 |"))
    for cell, pin, edge in (("apron_dice_latq_1", "D", "rise"), ("apron_dice_dfrq_1", "D", "rise")):
        for slew in (slew0, 2.0):
            assert f"{rows[(cell, pin, edge)][slew][0]:.2f} fF" in unmet, (cell, slew)
    text = typ.read_text()
    g = text[text.index("cell (apron_latq_1)"):]
    g = g[g.index("pin (G)"):]
    m = re.search(r"rise_capacitance: the greatest .*? G rises: (.*?) \*/", g)
    figs = dict(x.rsplit(" ", 1) for x in m.group(1).split(", "))
    readme = " ".join((ROOT / "README.md").read_text().split())
    want = (f"apron_latq_1's G rises from {float(figs['D&!Q']) * 1e3:.2f} fF (passing D = 1) to "
            f"{float(figs['!D&Q']) * 1e3:.2f} fF (D = 0, Q = 1: passing 0)")
    assert want in readme, want


def test_characterisation_shared_with_test_40():
    """This module's test_40_liberty is the one the runner loaded (tests/run.py
    load_modules registers each module before the next is read), so the
    characterisation of the test run is made once, not once per importer."""
    import run
    mods = {m.__name__: m for m in run.load_modules()}
    assert mods["test_40_liberty"] is t40 is sys.modules["test_40_liberty"]
    assert mods["test_41_pincap"] is sys.modules["test_41_pincap"]
    assert mods["test_41_pincap"].t40 is t40
