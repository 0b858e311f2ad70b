"""Verilog models: the committed verilog/apron.v against the committed
Liberty file and cdl/apron.cdl, and its failure cases on copies in
run/tests/verilog/.

The failure cases read the typical Liberty through _lib(): a copy of the
committed file to which tests/cases/sim/tie_liberty.py adds the tie cells'
pins and functions if the committed file does not hold them yet (the tie
cells' characterised Liberty is another part of this issue's work); when it
does, the copy equals it. test_verilog_matches_liberty and
test_verilog_gate_cli read the committed file itself."""
import re
import shutil
import sys

import common
import verilog
from helpers import CASES, ROOT, case_dir, env_var, expect_gate_error, expect_judged_fail, path_without, sh, test_dir

sys.path.insert(0, str(CASES / "sim"))
sys.path.insert(0, str(ROOT / "tests" / "damage"))
sys.path.insert(0, str(ROOT / "flow" / "char"))
import liberty as lb  # noqa: E402
import tie_liberty  # noqa: E402
import verilog_damage  # noqa: E402

STAGE = 1

V = ROOT / "verilog" / "apron.v"
_libs = {}


def _lib():
    """The typical Liberty for the failure cases (see the module docstring)."""
    if "typ" not in _libs:
        lib = ROOT / common.spec()["corners"]["typical"]["liberty"]
        d = test_dir("verilog", "lib")
        out = d / lib.name
        out.write_text(tie_liberty.with_tie_cells(lib.read_text()))
        _libs["typ"] = out
    return _libs["typ"]


def _copy(name, edit=None):
    d = test_dir("verilog", name)
    p = d / "apron.v"
    text = V.read_text()
    if edit:
        new = edit(text)
        assert new != text, f"{name}: the edit changed nothing"
        text = new
    p.write_text(text)
    return d, p


def _fails(p, d, what=None, lib=None):
    ok, detail = verilog.check(lib or _lib(), p, rundir=d / "run")
    assert not ok, f"passed: {detail}"
    if what:
        assert what in detail, detail
    return detail


def test_verilog_matches_liberty():
    ok, detail = verilog.check(rundir=test_dir("verilog", "real"))
    assert ok, detail


def test_verilog_gate_cli():
    p = sh([common.python_exe(), str(ROOT / "flow" / "verilog.py"), "--check"], cwd=ROOT, check=False)
    assert p.returncode == 0 and "GATE verilog: PASS" in p.stdout, p.stdout + p.stderr


def test_verilog_states_its_table_point():
    text = V.read_text()
    i, j = verilog.POINT
    assert f"index_1[{i}]" in text and f"index_2[{j}]" in text, text[:600]
    assert "typical corner" in text


def test_specify_delay_changed_fails():
    d, p = _copy("delay", lambda t: re.sub(r"\(A => Y\) = \((\d\.\d{3}),", lambda m: f"(A => Y) = ({float(m.group(1)) + 0.001:.3f},", t, count=1))
    _fails(p, d, "Liberty gives")
    # the fall delay of the second cell
    d, p = _copy("delay2", lambda t: re.sub(r"(module apron_buf_1.*?\(A => Y\) = \(\d\.\d{3}, )(\d\.\d{3})",
                                           lambda m: m.group(1) + f"{float(m.group(2)) - 0.001:.3f}", t, count=1, flags=re.S))
    _fails(p, d, "apron_buf_1")
    # more decimals than printed: not the Liberty value at the printed precision
    d, p = _copy("precision", lambda t: re.sub(r"\(A => Y\) = \((\d\.\d{3}),", r"(A => Y) = (\g<1>4,", t, count=1))
    _fails(p, d, "Liberty gives")
    # rise and fall swapped
    d, p = _copy("swap", lambda t: re.sub(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\)", r"(A => Y) = (\2, \1)", t, count=1))
    _fails(p, d, "Liberty gives")


def test_port_order_swapped_fails():
    d, p = _copy("ports", lambda t: t.replace("module apron_inv_1 (Y, A);", "module apron_inv_1 (A, Y);"))
    _fails(p, d, "port order")
    d, p = _copy("ports_buf", lambda t: t.replace("module apron_buf_1 (Y, A);", "module apron_buf_1 (A, Y);"))
    _fails(p, d, "port order")
    # a power port added to a fill cell
    d, p = _copy("ports_fill", lambda t: t.replace("module apron_fill_1 ();", "module apron_fill_1 (VDD);\n  inout VDD;"))
    _fails(p, d, "port order")


def test_module_or_arc_missing_fails():
    d, p = _copy("nomod", lambda t: re.sub(r"`celldefine\n// apron_fill_2.*?`endcelldefine\n", "", t, flags=re.S))
    _fails(p, d, "module apron_fill_2 missing")
    d, p = _copy("noarc", lambda t: re.sub(r"\n    \(A => Y\) = \([^)]*\);", "", t, count=1))
    _fails(p, d, "missing")
    d, p = _copy("extra_arc", lambda t: t.replace("    (A => Y) =", "    (A => A) = (0.001, 0.001);\n    (A => Y) =", 1))
    _fails(p, d, "no Liberty arc")
    d, p = _copy("extra_mod", lambda t: t + "\nmodule apron_nand2_1 (Y, A, B);\n  output Y;\n  input A, B;\n  nand (Y, A, B);\nendmodule\n")
    _fails(p, d, "not a library cell")


def test_model_function_swapped_fails():
    d, p = _copy("fn", lambda t: t.replace("not (Y, A);", "buf (Y, A);"))
    _fails(p, d, "function testbench")


def test_missing_empty_truncated_files_fail():
    """Missing, empty, truncated or garbled files cannot run (GateError),
    and the message names what could not be read."""
    d = test_dir("verilog", "missing")
    expect_gate_error(verilog.check, _lib(), d / "none.v", d / "a")
    (d / "empty.v").write_text("")
    expect_gate_error(verilog.check, _lib(), d / "empty.v", d / "b")
    # the first half of the file, cut at the first line inside a module after
    # its middle: the module cut in two is not a complete module
    d, p = _copy("half")
    t = p.read_text()
    h = t.index("\n  ", len(t) // 2) + 1
    p.write_text(t[:h])
    cut = re.findall(r"^module \w+ \([^)]*\)", t[:h], re.M)[-1]
    msg = expect_gate_error(verilog.check, _lib(), p, d / "run")
    assert "text outside any complete module" in msg and cut in msg, (cut, msg)
    # a misspelt endspecify: the specify block of apron_inv_1 is not closed
    d, p = _copy("garbled", lambda t: t.replace("endspecify", "endspecfy", 1))
    msg = expect_gate_error(verilog.check, _lib(), p, d / "run")
    assert "module apron_inv_1" in msg and "specify without its endspecify" in msg, msg
    # a statement the reader does not know
    d, p = _copy("statement", lambda t: t.replace("  not (Y, A);", "  not (Y, A);\n  initial $display(1);", 1))
    msg = expect_gate_error(verilog.check, _lib(), p, d / "run")
    assert "module apron_inv_1" in msg and "statement not understood" in msg and "initial" in msg, msg
    # a missing or truncated Liberty file
    expect_gate_error(verilog.check, d / "none.lib", V, d / "c")
    lib = ROOT / common.spec()["corners"]["typical"]["liberty"]
    (d / "half.lib").write_text(lib.read_text()[:4000])
    expect_gate_error(verilog.check, d / "half.lib", V, d / "e")


def test_verilog_fails_without_iverilog():
    """No iverilog: the gate cannot run (not a judged FAIL)."""
    d = test_dir("verilog", "noiverilog")
    with env_var("PATH", path_without("iverilog")):
        msg = expect_gate_error(verilog.check, _lib(), rundir=d, missing_tool="iverilog")
    assert "iverilog" in msg, msg


def test_verilog_liberty_without_a_library_cell_cannot_run():
    """A Liberty copy without apron_buf_1: its model cannot be judged."""
    d = test_dir("verilog", "libnocell")
    text = _lib().read_text()
    (d / "typ.lib").write_text(text.replace("cell (apron_buf_1)", "cell (apron_other_1)", 1))
    msg = expect_gate_error(verilog.check, d / "typ.lib", V, rundir=d / "run")
    assert "apron_buf_1" in msg, msg


def test_verilog_check_against_a_changed_liberty_fails():
    """The committed models against a Liberty copy whose delay at the stated
    point moved by 1 ps: the specify check fails."""
    d = test_dir("verilog", "libchanged")
    text = _lib().read_text()
    i, j = verilog.POINT
    k = text.index("cell_rise (", text.index("cell (apron_inv_1)"))
    v = text.index("values (", k)
    rows = list(re.finditer(r'"([^"]*)"', text[v:]))
    nums = [x.strip() for x in rows[i].group(1).split(",")]
    nums[j] = f"{float(nums[j]) + 0.001:.6g}"
    a, b = v + rows[i].start(1), v + rows[i].end(1)
    (d / "typ.lib").write_text(text[:a] + ", ".join(nums) + text[b:])
    ok, detail = verilog.check(d / "typ.lib", V, rundir=d / "run")
    assert not ok and "apron_inv_1" in detail, detail


def test_truth_table_from_the_model():
    d = test_dir("verilog", "tt")
    assert verilog.truth_table("apron_inv_1", V, d / "inv") == [({"A": 0}, {"Y": 1}), ({"A": 1}, {"Y": 0})]
    assert verilog.truth_table("apron_buf_1", V, d / "buf") == [({"A": 0}, {"Y": 0}), ({"A": 1}, {"Y": 1})]
    expect_gate_error(verilog.truth_table, "apron_tap", V, d / "tap")


def test_verilog_regenerates_identically():
    d = test_dir("verilog", "regen")
    (d / "apron.v").write_text(verilog.generate(_lib()))
    assert (d / "apron.v").read_text() == V.read_text()
    shutil.rmtree(d)


def test_verilog_nothing_to_judge_fails():
    """A specification with no library cell, or no logic cell (so no
    function would be simulated), cannot run; so does an empty file."""
    d = test_dir("verilog", "nothing")
    real = verilog.spec
    try:
        for key in ("cells", "logic_cells"):
            s = common.spec()
            s["library"][key] = []
            verilog.spec = lambda s=s: s
            msg = expect_gate_error(verilog.check, _lib(), V, d / key)
            assert "nothing judged" in msg, msg
    finally:
        verilog.spec = real
    (d / "empty.v").write_text("")
    expect_gate_error(verilog.check, _lib(), d / "empty.v", d / "e")


# ---- tie and latch models ------------------------------------------------------------

def _module(text, cell):
    m = re.search(rf"^module {cell} .*?^endmodule", text, re.M | re.S)
    assert m, f"no module {cell}"
    return m.group(0)


def test_new_cells_pass_the_gate():
    """The committed models, the tie cells, latches and flip-flops
    included, pass the gate against the typical Liberty file, which holds
    them: the latches' two delay paths and five timing checks each, the
    flip-flops' two paths and nine checks each are judged."""
    ok, detail = verilog.check(_lib(), V, rundir=test_dir("verilog", "newcells"))
    assert ok, detail
    lib = common.spec()["library"]
    n, nf = len(lib["latch_cells"]), len(lib.get("flop_cells", []))
    assert f"{5 * n + 9 * nf} latch and flip-flop timing checks" in detail, detail
    for c in list(lib["latch_cells"]) + list(lib.get("flop_cells", [])):
        assert f"cell ({c})" in _lib().read_text(), c


def test_tie_and_latch_modules_as_specified():
    """Tie cells assign the specification's constant and have no arc;
    latches are positive-enable D latches from spec [library.latches], in
    the CDL port order, with the delay paths and timing checks of their
    Liberty (values read from the Liberty file here, at the table point and
    as each constraint table's greatest value, 0 if negative)."""
    text = V.read_text()
    s = common.spec()
    for c in s["library"]["tie_cells"]:
        (pin, val), = s["library"]["functions"][c].items()
        body = _module(text, c)
        assert f"module {c} ({pin});" in body and f"assign {pin} = 1'b{val};" in body, body
        assert re.search(r"specify\s+endspecify", body), body
    for c in s["library"]["latch_cells"]:
        e = s["library"]["latches"][c]
        body = _module(text, c)
        assert f"module {c} ({e['output']}, {e['data']}, {e['enable']});" in body, body
        assert f"always @* if ({e['enable']}) {e['output']} <= {e['data']};" in body, body
        cg = lb.cells(lb.parse(_lib()))[c]
        i, j = verilog.POINT
        for rel, ttype, path in (("D", "combinational", "(D => Q)"), ("G", "rising_edge", "(posedge G => (Q +: D))")):
            tg = [x for x in lb.pins(cg)["Q"].groups("timing") if x.attrs()["related_pin"] == rel][0]
            assert tg.attrs()["timing_type"] == ttype
            r = lb.table(tg.group("cell_rise")).at(i, j)
            f = lb.table(tg.group("cell_fall")).at(i, j)
            assert f"{path} = ({r:.3f}, {f:.3f});" in body, (path, body)
        for pin, ttype, tname, check in (("D", "setup_falling", "rise_constraint", "$setup(posedge D, negedge G, "),
                                         ("D", "setup_falling", "fall_constraint", "$setup(negedge D, negedge G, "),
                                         ("D", "hold_falling", "rise_constraint", "$hold(negedge G, posedge D, "),
                                         ("D", "hold_falling", "fall_constraint", "$hold(negedge G, negedge D, "),
                                         ("G", "min_pulse_width", "rise_constraint", "$width(posedge G, ")):
            tg = [x for x in lb.pins(cg)[pin].groups("timing") if x.attrs()["timing_type"] == ttype][0]
            vals = [float(v) for row in tg.group(tname).complexes("values")[0].args for v in row.split(",")]
            assert f"{check}{max(0.0, max(vals)):.3f});" in body, (check, body)
    head = text[:text.index("`timescale")]
    assert "$setup, $hold and $width" in head and "greatest value" in head, head
    m = verilog.read_models(V)
    assert m["apron_latq_1"]["latches"] == [("G", "Q", "D")] and m["apron_latq_1"]["specify"] == 1
    assert len(m["apron_latq_1"]["paths"]) == 2 and len(m["apron_latq_1"]["checks"]) == 5
    assert m["apron_tiehi"]["assigns"] == [("HI", "1'b1")] and m["apron_tielo"]["assigns"] == [("LO", "1'b0")]


def test_tie_constant_changed_fails():
    """A tie high that drives 0 (and a tie low that drives 1): judged,
    naming the cell, by the assign check and by the function testbench."""
    for cell, old, new in (("apron_tiehi", "assign HI = 1'b1;", "assign HI = 1'b0;"),
                           ("apron_tielo", "assign LO = 1'b0;", "assign LO = 1'b1;")):
        d, p = _copy(f"tie_{cell}", lambda t: t.replace(old, new))
        detail = expect_judged_fail(verilog.check, _lib(), p, d / "run",
                                    names=(f"{cell}: assigns", f"function testbench: {cell} constant"))
        print(f"    {detail[:300]}")


def test_tie_liberty_function_differs_fails():
    """A Liberty copy whose tie high's function is "0": judged, naming the
    cell and the specification's constant."""
    d = test_dir("verilog", "tielib")
    text = _lib().read_text()
    k = text.index("cell (apron_tiehi)")
    j = text.index('function : "1"', k)
    (d / "typ.lib").write_text(text[:j] + 'function : "0"' + text[j + len('function : "1"'):])
    expect_judged_fail(verilog.check, d / "typ.lib", V, d / "run",
                       names=("apron_tiehi: Liberty function HI = '0'", "constant is 1"))


def test_liberty_without_a_tie_cell_or_a_latch_cannot_run():
    """A Liberty copy without apron_tielo, or without apron_latq_1, cannot
    be judged (GateError naming the cell), by the gate and the generator."""
    d = test_dir("verilog", "libset")
    text = _lib().read_text()
    for k, cell in enumerate(("apron_tielo", "apron_latq_1")):
        (d / f"no{k}.lib").write_text(text.replace(f"cell ({cell})", "cell (apron_other)", 1))
        msg = expect_gate_error(verilog.check, d / f"no{k}.lib", V, d / f"a{k}")
        assert cell in msg, msg
        msg = expect_gate_error(verilog.generate, d / f"no{k}.lib")
        assert cell in msg, msg


def test_latch_timing_check_faults_fail():
    """A latch model whose $setup limit differs from its Liberty table's
    greatest value, or whose $width check is missing: judged, naming the
    cell and the check."""
    def lim(t, cell, old_head, fn):
        body = _module(t, cell)
        m = re.search(re.escape(old_head) + r"([0-9.]+)\);", body)
        return t.replace(body, body.replace(m.group(0), fn(m)))
    cases = [("setup_lim", lambda t: lim(t, "apron_latq_1", "$setup(posedge D, negedge G, ",
                                        lambda m: m.group(0).replace(m.group(1), f"{float(m.group(1)) * 2 + 0.01:.3f}")),
              ("apron_latq_1: $setup(posedge D, negedge G) limit",)),
             ("width_gone", lambda t: lim(t, "apron_dice_latq_1", "$width(posedge G, ", lambda m: ""),
              ("apron_dice_latq_1: $width(posedge G) missing",))]
    for name, edit, names in cases:
        d, p = _copy(name, edit)
        detail = expect_judged_fail(verilog.check, _lib(), p, d / "run", names=names)
        print(f"    {name}: {detail[:240]}")


def test_greatest_and_constraint_limit_on_unequal_inputs_both_orders():
    """The Verilog limit is the greatest value of a table, whatever its
    order, and 0 when every value is negative."""
    assert verilog.greatest([0.1, 0.3]) == 0.3 and verilog.greatest([0.3, 0.1]) == 0.3
    assert verilog.greatest([-0.2, -0.1]) == -0.1 and verilog.greatest([-0.1, -0.2]) == -0.1
    expect_gate_error(verilog.greatest, [])
    for rows, want in ((['"0.1, 0.3"', '"0.2, -1"'], 0.3), (['"0.3, 0.1"', '"-1, 0.2"'], 0.3),
                       (['"-0.3, -0.1"'], 0.0), (['"-0.1, -0.3"'], 0.0)):
        g = lb.Group("rise_constraint", ["t"], [lb.Complex("values", [r.strip('"') for r in rows])])
        assert verilog.constraint_limit(g) == want, (rows, want)


def test_latch_model_faults_fail():
    """Latch models that are not the specification's: D and G exchanged in
    the statement (judged by the statement check and the sequence, which
    names the step), the ports reordered (port order), a specify path added
    (no Liberty arc), the reg declaration missing (statement check)."""
    cases = [
        ("lat_swapped", "apron_latq_1", lambda t: t.replace(_module(t, "apron_latq_1"), _module(t, "apron_latq_1")
                                                           .replace("if (G) Q <= D;", "if (D) Q <= G;")),
         ("apron_latq_1: latch statements [('D', 'Q', 'G')]", "function testbench: apron_latq_1 step")),
        ("lat_ports", "apron_dice_latq_1", lambda t: verilog_damage.swap_ports(t, "apron_dice_latq_1", "D", "G"),
         ("apron_dice_latq_1: port order (Q, G, D)",)),
        ("lat_specify", "apron_latq_1", lambda t: t.replace(_module(t, "apron_latq_1"), _module(t, "apron_latq_1").replace(
            "  always", "  specify\n    (G => Q) = (0.100, 0.100);\n  endspecify\n  always")),
         ("apron_latq_1: specify path (G => Q) has no Liberty arc",)),
        ("lat_noreg", "apron_dice_latq_1", lambda t: t.replace(_module(t, "apron_dice_latq_1"), _module(t, "apron_dice_latq_1")
                                                                .replace("  reg Q;\n", "")),
         ("apron_dice_latq_1: latch statements",)),
    ]
    for name, cell, edit, names in cases:
        d, p = _copy(name, edit)
        if name == "lat_noreg":
            # iverilog refuses a procedural assignment to a wire: cannot run
            msg = expect_gate_error(verilog.check, _lib(), p, d / "run")
            assert "iverilog" in msg, msg
            continue
        detail = expect_judged_fail(verilog.check, _lib(), p, d / "run", names=names)
        print(f"    {name}: {detail[:240]}")


def test_latch_sequence_covers_the_brief():
    """LATCH_SEQUENCE changes one input per step and covers, for both
    stored values: transparency (D changes while G = 1 and Q follows), hold
    (G falls, Q keeps) and D changing during hold (Q does not follow)."""
    seq, q = verilog.LATCH_SEQUENCE, verilog.latch_expected()
    assert seq[0][0] == 1, "the sequence starts with a write"
    for a, b in zip(seq, seq[1:]):
        assert (a[0] != b[0]) + (a[1] != b[1]) == 1, (a, b)
    transp = {q[k] for k in range(1, len(seq)) if seq[k][0] == 1 and seq[k - 1][0] == 1 and seq[k][1] != seq[k - 1][1]}
    hold = {q[k] for k in range(1, len(seq)) if seq[k - 1][0] == 1 and seq[k][0] == 0}
    dhold = {q[k] for k in range(1, len(seq)) if seq[k - 1][0] == 0 and seq[k][0] == 0 and seq[k][1] != seq[k - 1][1]
             and q[k] != seq[k][1]}
    assert transp == {0, 1} and hold == {0, 1} and dhold == {0, 1}, (transp, hold, dhold)
    assert verilog.latch_expected([(0, 1), (1, 0), (0, 1)]) == [None, 0, 0]
    expect_gate_error(verilog.latch_expected, [(2, 0)])


def test_latch_run_follows_the_specification():
    """iverilog on the committed latch models gives the specification's Q at
    every sample (1 ns before each step's end); with D and G exchanged in
    the port list (the model instantiated by position), it does not, and Q
    is x (None) at the first sample, before anything is written."""
    d = test_dir("verilog", "latchrun")
    want = verilog.latch_expected()
    step = verilog.LATCH_STEP_NS
    for c in common.spec()["library"]["latch_cells"]:
        got = verilog.latch_run(c, vfile=V, rundir=d / c)
        assert [q for _, q in got] == want, (c, got)
        assert [t for t, _ in got] == [(k + 1) * step - 1.0 for k in range(len(want))], got
        bad = d / f"{c}_swapped.v"
        bad.write_text(verilog_damage.swap_ports(V.read_text(), c, "D", "G"))
        got = verilog.latch_run(c, vfile=bad, rundir=d / f"{c}_sw")
        assert got[0][1] is None and [q for _, q in got] != want, got
    expect_gate_error(verilog.latch_run, "apron_latq_1", [], vfile=V, rundir=d / "empty")
    expect_gate_error(verilog.latch_run, "apron_latq_1", vfile=d / "none.v", rundir=d / "none")


# ---- the models' time unit (`timescale against the Liberty time_unit) -----------------------

_TS = "`timescale 1ns/1ps"


def test_timescale_equals_the_liberty_time_unit():
    """The committed models state one `timescale, before the first module,
    whose unit is the typical Liberty file's time_unit and whose precision
    is the delays' last printed digit; the gate says so."""
    ts, first = verilog.timescales(V)
    lib = lb.parse(_lib())
    assert len(ts) == 1 and ts[0][3] < first, ts
    assert ts[0][0] == verilog.liberty_time_unit(lib, "typ") == 1e-9, ts
    assert abs(ts[0][1] - 1e-9 * 10 ** -verilog.DECIMALS) < 1e-21, ts
    ok, detail = verilog.check(rundir=test_dir("verilog", "ts_real"))
    assert ok and "`timescale 1ns/1ps reads them in the Liberty time_unit (1ns)" in detail, detail
    m = re.search(r"Icarus \(-gspecify\) delays every output by its Liberty delay within ([\d.]+) ps \((\d+) edges\)",
                  detail)
    assert m, detail
    readme = " ".join((ROOT / "README.md").read_text().split())
    assert f"output edge ({m.group(2)} edges) to come after the Liberty's delay at the same table point within " \
        f"{m.group(1)} ps" in readme, (m.groups(), "README's Verilog account")


def test_timescale_faults_fail_naming_the_time_unit():
    """Copies of the models whose `timescale is wrong on either side of the
    Liberty's 1 ns unit (1 ps, 100 ps, 10 ns), whose precision is coarser
    than the delays' last printed digit (10 ps), that have none, two, or
    one after the first module: each a judged FAIL naming the time unit.
    A unit that is not the Liberty's also moves every delay the timed
    testbench measures, which names the cell and path."""
    cases = [("ts_1ps", "`timescale 1ps/1ps", ["time unit: apron.v states `timescale 1ps/1ps",
                                                "1000 times short", "timed testbench: apron_inv_1 (A => Y)"]),
             ("ts_100ps", "`timescale 100ps/1ps", ["time unit: apron.v states `timescale 100ps/1ps", "10 times short"]),
             ("ts_10ns", "`timescale 10ns/1ps", ["time unit: apron.v states `timescale 10ns/1ps", "0.1 times long",
                                                 "timed testbench: apron_buf_1 (A => Y)"]),
             ("ts_prec", "`timescale 1ns/10ps", ["time unit: apron.v states `timescale 1ns/10ps: a precision of 10ps"]),
             ("ts_none", "", ["time unit: apron.v has no `timescale"]),
             ("ts_two", _TS + "\n" + _TS, ["time unit: apron.v has 2 `timescale lines"])]
    for name, line, names in cases:
        d, p = _copy(name, lambda t, line=line: t.replace(_TS, line, 1))
        detail = expect_judged_fail(verilog.check, _lib(), p, rundir=d / "run", names=names)
        print(f"    {name}: {detail[:160]}")
    d, p = _copy("ts_after", lambda t: t.replace(_TS + "\n", "", 1).replace("endmodule\n", "endmodule\n" + _TS + "\n", 1))
    expect_judged_fail(verilog.check, _lib(), p, rundir=d / "run", names=["`timescale comes after its first module"])
    d, p = _copy("ts_garbled", lambda t: t.replace(_TS, "`timescale 1 furlong", 1))
    expect_gate_error(verilog.check, _lib(), p, rundir=d / "run")


def test_liberty_time_unit_differs_or_missing():
    """A Liberty copy whose time_unit is 1ps (the models unchanged): a
    judged FAIL naming the time unit; one without time_unit cannot run
    (the models' delays have no unit to be read in)."""
    d = test_dir("verilog", "ts_lib")
    text = _lib().read_text()
    assert 'time_unit : "1ns";' in text
    lp = d / "ps.lib"
    lp.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1))
    expect_judged_fail(verilog.check, lp, V, rundir=d / "run", names=["time unit: apron.v states `timescale 1ns/1ps",
                                                                      "whose time_unit is 1ps"])
    ln = d / "none.lib"
    ln.write_text(text.replace('  time_unit : "1ns";\n', "", 1))
    expect_gate_error(verilog.check, ln, V, rundir=d / "run")


def test_timed_testbench_judges_each_path_on_both_sides():
    """The timed testbench (Icarus with -gspecify) against the Liberty's
    unrounded delays: apron_inv_1's fall delay (93.2 ps in the committed
    typical file) printed 1 ps longer (0.094: 0.8 ps off) or 1 ps shorter
    (0.092: 1.2 ps off) in a model copy. The text comparison names both;
    the timed testbench only the second, just past its 1.1 ps; 0.095
    (1.8 ps off) is past it on the other side."""
    lib = lb.cells(lb.parse(_lib()))
    t = lb.timing_of(lib["apron_inv_1"], "Y", "A")
    fall = lb.table(t.group("cell_fall")).at(*verilog.POINT)
    assert abs(fall - 0.0932) < 5e-5, fall
    for name, new, timed in (("tt_094", "0.094", False), ("tt_092", "0.092", True), ("tt_095", "0.095", True)):
        d, p = _copy(name, lambda x, new=new: re.sub(r"(module apron_inv_1.*?\(A => Y\) = \(\d\.\d{3}, )(\d\.\d{3})",
                                                     lambda m: m.group(1) + new, x, count=1, flags=re.S))
        detail = expect_judged_fail(verilog.check, _lib(), p, rundir=d / "run",
                                    names=["apron_inv_1: (A => Y) = (0.129, " + new + ")"])
        assert ("timed testbench: apron_inv_1 (A => Y) fall" in detail) == timed, (name, detail)


def test_case_c04_writer_timescale():
    """Case c-04 (read-only, helpers.case_dir): its patch (a deliberate
    test bug: the writer states `timescale 1ps/1ps) applied to a copy of
    the project's flow, specification, CDL, Liberty and models; the
    README's model command run in the copy, then the gate: a judged FAIL
    (exit 1) naming the models' time unit against the Liberty time_unit,
    and the timed testbench's delays."""
    case = case_dir("c-04-verilog-timescale")
    patch = case / "writer_timescale_1ps.patch"
    assert patch.is_file(), patch
    d = test_dir("verilog", "c04")
    for sub in ("flow", "spec", "lib", "cdl", "verilog"):
        shutil.copytree(ROOT / sub, d / sub, ignore=shutil.ignore_patterns("__pycache__"))
    with open(patch) as f:
        p = sh(["patch", "-p1", "--no-backup-if-mismatch"], cwd=d, stdin=f, check=False)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "`timescale 1ps/1ps" in (d / "flow" / "verilog.py").read_text()
    py = common.python_exe()
    p = sh([py, "flow/verilog.py", "--lib", "lib/apron_typ_3p30V_25C.lib", "--verilog", "verilog/apron.v"], cwd=d,
           check=False)
    assert p.returncode == 0 and "`timescale 1ps/1ps" in (d / "verilog" / "apron.v").read_text(), p.stdout + p.stderr
    p = sh([py, "flow/verilog.py", "--check"], cwd=d, check=False)
    print("    " + p.stdout.strip()[:400])
    assert p.returncode == 1, p.stdout + p.stderr
    for n in ("GATE verilog: FAIL", "time unit: apron.v states `timescale 1ps/1ps",
              "whose time_unit is 1ns: every delay and limit would be read 1000 times short",
              "timed testbench: apron_inv_1 (A => Y)"):
        assert n in p.stdout, (n, p.stdout)
