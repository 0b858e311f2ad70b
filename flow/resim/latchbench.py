"""The re-simulation bench of the D latches (spec [library] latch_cells),
used by flow/resim/resim.py: the deck templates flow/resim/latch.sp (delay
arcs, internal energy; ngspice .meas) and
flow/resim/latch_leak.sp (leakage per state; one operating point each),
written as source. It shares no measurement code with flow/char/.

What the bench expects comes from the specification, never from the
Liberty file under test: the pins from [library.latches] (data, enable,
output; each checked against the CDL's ports and directions), hence the
arcs: data to output while transparent (combinational, positive_unate: the
output follows the data), enable rising to output (rising_edge), the latch
group's enable and data_in; the (D, G, Q) leakage states of a positive
latch (G = 1 forces Q = D); and the storage nodes of [storage.<cell>]
(the even ones hold Q, the odd ones !Q, as in the schematics' loops) for
the operating points' .nodeset. Input transition and load are the
specification's table indices at the resim point (resim.POINTS), and the
Liberty tables are read at that exact point.

Grid bench (grid_deck, grid_figures, grid_levels; judged by
resim.judge_grid through flow/resim/gridbench.py): the delay bench's two
instances (T and E, bench_times()) at every input transition of [liberty]
slew_index_ns, one deck per row with every load of load_index_pf: every
point of the D->Q and G->Q cell_rise, cell_fall, rise_transition and
fall_transition tables, and Q's levels as levels() checks them.

Judged per latch, corner and point (judge): the Q timing groups related to
D and to G (timing_type, timing_sense for D, cell_rise, cell_fall,
rise_transition, fall_transition), the internal_power groups related to D
and G (rise_power, fall_power), the leakage_power of each of the six
states and cell_leakage_power (their mean), within spec [tolerance]
resim_rel (time figures: or resim_abs_ns); and against the specification:
the pins and directions, the latch group (enable, data_in), Q's function
(the latch group's first variable), the leakage `when` states and the table
indices. The bench's own levels are checked too: Q at each window's end,
and Q kept through a change of D during hold. The input pins' capacitances
are judged by the capacitance bench (flow/resim/capbench.py), in every
state.
"""
import sys
from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "char"))
import cellinfo  # noqa: E402
import liberty as lb  # noqa: E402
from common import GateError, fill_template, spec  # noqa: E402
from flopbench import direction_problems, figure_name, state_group  # noqa: E402  (pins and directions; the state group; figure names)
import gridbench  # noqa: E402  (the grid benches' template, verdict and names)

BENCH = HERE / "latch.sp"
LEAK_BENCH = HERE / "latch_leak.sp"
SETTLE_NS = 15.0     # window = full ramp + this
STATIC_NS = 3.0
GAP_NS = 2.0
TMAX_PS = 2.0
MEAS = ["dq_dly_a", "dq_slw_a", "dq_e_a", "dq_vq_a", "dq_dly_b", "dq_slw_b", "dq_e_b", "dq_vq_b", "gq_dly_a",
        "gq_slw_a", "gq_e_a", "gq_vq_a", "gq_vq_ha", "gq_vq_hb", "gq_dly_b", "gq_slw_b", "gq_e_b", "gq_vq_b"]
TIME_KEYS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def expected(cell, s=None):
    """{"kind": "latch", "d", "g", "q", "inputs", "outputs", "states",
    "nodes"} from spec [library.latches], the CDL and [storage.<cell>]."""
    s = spec() if s is None else s
    e = s["library"].get("latches", {}).get(cell)
    if not e or sorted(e) != ["data", "enable", "output"]:
        raise GateError(f"{cell}: spec [library.latches] must give data, enable and output, found {e!r}")
    sig = cellinfo.signal_ports(cell)
    want = {e["data"]: "input", e["enable"]: "input", e["output"]: "output"}
    if len(want) != 3 or dict(sig) != want:
        raise GateError(f"{cell}: CDL signal ports {sig}, the specification's latch pins {want}")
    nodes = s.get("storage", {}).get(cell, {}).get("nodes")
    if not nodes:
        raise GateError(f"{cell}: spec [storage.{cell}] names no storage node")
    st = [dict(zip((e["data"], e["enable"], e["output"]), x)) for x in product((0, 1), repeat=3)
          if not (x[1] == 1 and x[2] != x[0])]
    return {"kind": "latch", "d": e["data"], "g": e["enable"], "q": e["output"],
            "inputs": [p for p, k in sig if k == "input"], "outputs": [p for p, k in sig if k == "output"],
            "states": st, "nodes": list(nodes)}


def state_name(st):
    return "&".join(p if b else f"!{p}" for p, b in st.items())


def _ramp(slew, L):
    return slew / ((L["slew_upper_pct"] - L["slew_lower_pct"]) / 100.0)


def bench_times(slew, L, settle):
    """The times (ns) of the delay bench's two instances (latch.sp): the
    edges under test have the full ramp r of input transition slew, D's
    edges in instance E the full ramp rd of the table's least; each window
    lasts w = r + settle. Instance T: D rises at ta, falls at tb. Instance
    E: G falls at ef1, D rises at ed1, G rises at ea (Q rises); G falls at
    ef2, D falls at ed2, G rises at eb (Q falls)."""
    r = _ramp(slew, L)
    rd = _ramp(L["slew_index_ns"][0], L)
    w = r + settle
    ta = 2.0
    tb = ta + w + GAP_NS
    ef1 = 2.0
    ed1 = ef1 + r + 1.0
    ea = ed1 + rd + 1.0
    ef2 = ea + w + GAP_NS
    ed2 = ef2 + r + 1.0
    eb = ed2 + rd + 1.0
    return dict(r=r, rd=rd, w=w, ta=ta, tb=tb, ef1=ef1, ed1=ed1, ea=ea, ef2=ef2, ed2=ed2, eb=eb,
                tstop=max(tb + w, eb + w) + GAP_NS)


def fill_bench(cell, c, netlist, ports, e, slew, cl, L):
    """The delay deck (BENCH) of one latch at corner c, input transition
    slew (ns), load cl (pF)."""
    d, g, q = e["d"], e["g"], e["q"]
    if set(ports) != {d, g, q, "VDD", "VSS"}:
        raise GateError(f"tb_{cell}: extracted ports {ports}, the bench connects {sorted([d, g, q, 'VDD', 'VSS'])}")
    v = c.vdd
    lo, hi, mid = L["slew_lower_pct"], L["slew_upper_pct"], L["delay_threshold_pct"]
    t = bench_times(slew, L, SETTLE_NS)
    r, rd, w, ta, tb, ef1, ed1, ea, ef2, ed2, eb, tstop = (t[k] for k in ("r", "rd", "w", "ta", "tb", "ef1", "ed1",
                                                                         "ea", "ef2", "ed2", "eb", "tstop"))
    n6 = lambda x: f"{x:.6g}"  # noqa: E731
    pt = {d: "dt", g: "gt", q: "qt", "VDD": "vddt", "VSS": "0"}
    pe = {d: "de", g: "ge", q: "qe", "VDD": "vdde", "VSS": "0"}
    f = dict(CELL=cell, CORNER=c.name, MODEL=c.model, TEMP=f"{c.temp_c:g}", VDD=f"{v:g}", NETLIST=str(netlist),
             D_PIN=d, G_PIN=g, Q_PIN=q, SLEW=f"{slew:g}", SLEW_LO_PCT=f"{lo:g}", SLEW_HI_PCT=f"{hi:g}",
             RAMP=n6(r), DRAMP=n6(rd), CL=f"{cl:g}", W=n6(w), STATIC=f"{STATIC_NS:g}", TMAX=f"{TMAX_PS:g}",
             TA=n6(ta), TA_END=n6(ta + r), TA_W=n6(ta + w), TA_WS=n6(ta + w - STATIC_NS),
             TB=n6(tb), TB_END=n6(tb + r), TB_W=n6(tb + w), TB_WS=n6(tb + w - STATIC_NS),
             EF1=n6(ef1), EF1_END=n6(ef1 + r), ED1=n6(ed1), ED1_END=n6(ed1 + rd),
             EA=n6(ea), EA_END=n6(ea + r), EA_W=n6(ea + w), EA_WS=n6(ea + w - STATIC_NS),
             EF2=n6(ef2), EF2_END=n6(ef2 + r), ED2=n6(ed2), ED2_END=n6(ed2 + rd),
             EB=n6(eb), EB_END=n6(eb + r), EB_W=n6(eb + w), EB_WS=n6(eb + w - STATIC_NS),
             TSTOP=n6(tstop), VMID=n6(v * mid / 100.0), VLO=n6(v * lo / 100.0), VHI=n6(v * hi / 100.0),
             LOADE=n6(cl * 1e-12 * v * v),
             PORTS_T=" ".join(pt[p] for p in ports), PORTS_E=" ".join(pe[p] for p in ports))
    return fill_template(BENCH, "latch bench template", f)


GRID_MEAS = ["dq_dly_a", "dq_slw_a", "dq_vq_a", "dq_dly_b", "dq_slw_b", "dq_vq_b", "gq_dly_a", "gq_slw_a", "gq_vq_a",
             "gq_vq_ha", "gq_vq_hb", "gq_dly_b", "gq_slw_b", "gq_vq_b"]
GRID_INSTANCES = 2   # instances of the grid deck per load


def grid_deck(cell, c, netlist, ports, e, row, L, loads=None):
    """The grid deck (flow/resim/grid.sp) of one latch at corner c and table
    row `row`: the two instances of the delay bench (latch.sp, T and E) for
    each load of [liberty] load_index_pf (loads: these load indices only),
    the edges under test with the row's input transition; the delays,
    transitions and Q levels of the delay bench, by .meas, each name ending
    in _<load index>."""
    d, g, q = e["d"], e["g"], e["q"]
    if set(ports) != {d, g, q, "VDD", "VSS"}:
        raise GateError(f"tb_{cell}: extracted ports {ports}, the grid bench connects "
                        f"{sorted([d, g, q, 'VDD', 'VSS'])}")
    v = c.vdd
    lo, hi, mid = L["slew_lower_pct"], L["slew_upper_pct"], L["delay_threshold_pct"]
    t = bench_times(L["slew_index_ns"][row], L, gridbench.SETTLE_NS)
    n6 = lambda x: f"{x:.6g}"  # noqa: E731
    r, rd, w = t["r"], t["rd"], t["w"]
    ta, tb, ef1, ed1, ea, ef2, ed2, eb, tstop = (t[k] for k in ("ta", "tb", "ef1", "ed1", "ea", "ef2", "ed2", "eb",
                                                              "tstop"))
    inst = [f"VSUP vdd 0 DC {v:g}", f"VGT gt 0 DC {v:g}",
            f"VDT dt 0 DC 0 PWL(0 0 {n6(ta)}n 0 {n6(ta + r)}n {v:g} {n6(tb)}n {v:g} {n6(tb + r)}n 0 {n6(tstop)}n 0)",
            f"VGE ge 0 DC {v:g} PWL(0 {v:g} {n6(ef1)}n {v:g} {n6(ef1 + r)}n 0 {n6(ea)}n 0 {n6(ea + r)}n {v:g} "
            f"{n6(ef2)}n {v:g} {n6(ef2 + r)}n 0 {n6(eb)}n 0 {n6(eb + r)}n {v:g} {n6(tstop)}n {v:g})",
            f"VDE de 0 DC 0 PWL(0 0 {n6(ed1)}n 0 {n6(ed1 + rd)}n {v:g} {n6(ed2)}n {v:g} {n6(ed2 + rd)}n 0 "
            f"{n6(tstop)}n 0)"]
    vm, vl, vh = n6(v * mid / 100.0), n6(v * lo / 100.0), n6(v * hi / 100.0)
    meas = []
    for j in (range(len(L["load_index_pf"])) if loads is None else loads):
        cl = L["load_index_pf"][j]
        pt = {d: "dt", g: "gt", q: f"qt_{j}", "VDD": "vdd", "VSS": "0"}
        pe = {d: "de", g: "ge", q: f"qe_{j}", "VDD": "vdd", "VSS": "0"}
        inst += [f"CLT_{j} qt_{j} 0 {cl:g}p", f"XT_{j} " + " ".join(pt[x] for x in ports) + f" tb_{cell}",
                 f"CLE_{j} qe_{j} 0 {cl:g}p", f"XE_{j} " + " ".join(pe[x] for x in ports) + f" tb_{cell}"]
        qt, qe = f"v(qt_{j})", f"v(qe_{j})"
        meas += [f"* load index_2[{j}] = {cl:g} pF",
                 f".meas tran dq_dly_a_{j} TRIG v(dt) VAL={vm} RISE=1 TARG {qt} VAL={vm} RISE=1",
                 f".meas tran dq_slw_a_{j} TRIG {qt} VAL={vl} RISE=1 TARG {qt} VAL={vh} RISE=1",
                 f".meas tran dq_vq_a_{j} FIND {qt} AT={n6(ta + w)}n",
                 f".meas tran dq_dly_b_{j} TRIG v(dt) VAL={vm} FALL=1 TARG {qt} VAL={vm} TD={n6(tb)}n FALL=1",
                 f".meas tran dq_slw_b_{j} TRIG {qt} VAL={vh} TD={n6(tb)}n FALL=1 TARG {qt} VAL={vl} TD={n6(tb)}n FALL=1",
                 f".meas tran dq_vq_b_{j} FIND {qt} AT={n6(tb + w)}n",
                 f".meas tran gq_dly_a_{j} TRIG v(ge) VAL={vm} TD={n6(ea)}n RISE=1 TARG {qe} VAL={vm} TD={n6(ea)}n RISE=1",
                 f".meas tran gq_slw_a_{j} TRIG {qe} VAL={vl} TD={n6(ea)}n RISE=1 TARG {qe} VAL={vh} TD={n6(ea)}n RISE=1",
                 f".meas tran gq_vq_a_{j} FIND {qe} AT={n6(ea + w)}n",
                 f".meas tran gq_vq_ha_{j} FIND {qe} AT={n6(ea)}n",
                 f".meas tran gq_vq_hb_{j} FIND {qe} AT={n6(eb)}n",
                 f".meas tran gq_dly_b_{j} TRIG v(ge) VAL={vm} TD={n6(eb)}n RISE=1 TARG {qe} VAL={vm} TD={n6(eb)}n FALL=1",
                 f".meas tran gq_slw_b_{j} TRIG {qe} VAL={vh} TD={n6(eb)}n FALL=1 TARG {qe} VAL={vl} TD={n6(eb)}n FALL=1",
                 f".meas tran gq_vq_b_{j} FIND {qe} AT={n6(eb + w)}n"]
    stim = [f"Latch {cell} (the specification's [library.latches]: data {d}, enable {g}, output {q}).",
            f"Instances XT_j (transparent): {g} held at VDD; {d} rises at {n6(ta)} ns and falls at {n6(tb)} ns",
            f"({q} follows). Instances XE_j: from a written 0, {g} falls at {n6(ef1)} ns, {d} rises at {n6(ed1)} ns,",
            f"{g} rises at {n6(ea)} ns ({q} rises); {g} falls at {n6(ef2)} ns, {d} falls at {n6(ed2)} ns, {g} rises",
            f"at {n6(eb)} ns ({q} falls); {d}'s edges there have the full ramp {n6(rd)} ns of the least transition.",
            f"Each edge's window lasts {n6(w)} ns from its start; load j on qt_j and qe_j."]
    return gridbench.fill(cell, c, netlist, row, L, stim, inst, meas, tstop, loads)


def grid_figures(r):
    """{(related pin, Q, table): {(i, j): ns}} of a latch's grid bench: D->Q
    while transparent (instance T) and G rising->Q (instance E)."""
    out = {}
    pts = gridbench.per_load(r["rows"], GRID_MEAS, f"{r['cell']} {r['corner']}")
    for (i, j), m in pts.items():
        for rel, pre in ((r["d"], "dq"), (r["g"], "gq")):
            for key, meas in (("cell_rise", "dly_a"), ("cell_fall", "dly_b"), ("rise_transition", "slw_a"),
                              ("fall_transition", "slw_b")):
                out.setdefault((rel, r["q"], key), {})[(i, j)] = m[f"{pre}_{meas}"] * 1e9
    return out


def grid_levels(r, margin, L):
    """Problems of the grid bench's own Q levels (levels() without the
    leakage states), each naming its table point."""
    probs = []
    pts = gridbench.per_load(r["rows"], GRID_MEAS, f"{r['cell']} {r['corner']}")
    for (i, j), m in sorted(pts.items()):
        probs += [f"{x} (grid bench at {gridbench.point_text(i, j, L)})"
                  for x in levels(dict(r, m=m), margin, leak=False)]
    return probs


def fill_leak(cell, c, netlist, ports, e, node_nets):
    """The leakage deck (LEAK_BENCH): one instance per state; node_nets
    [(net, parity)] of the storage nodes (parity 0: holds Q)."""
    d, g, q = e["d"], e["g"], e["q"]
    v = c.vdd
    inst, prints = [], []
    for k, st in enumerate(e["states"]):
        nodes = {d: f"d{k}", g: f"g{k}", q: f"q{k}", "VDD": f"vdd{k}", "VSS": "0"}
        inst += [f"VSUP{k} vdd{k} 0 DC {v:g}", f"VG{k} g{k} 0 DC {st[g] * v:g}", f"VD{k} d{k} 0 DC {st[d] * v:g}",
                 f"XL{k} " + " ".join(nodes[p] for p in ports) + f" tb_{cell}",
                 ".nodeset " + " ".join(f"v(XL{k}.{n})={(st[q] ^ par) * v:g}" for n, par in node_nets)]
        prints += [f"let leak{k} = -i(VSUP{k})", f"let lvq{k} = v(q{k})", f"print leak{k} lvq{k}"]
    f = dict(CELL=cell, CORNER=c.name, MODEL=c.model, TEMP=f"{c.temp_c:g}", VDD=f"{v:g}", NETLIST=str(netlist),
             INSTANCES="\n".join(inst), PRINTS="\n".join(prints))
    return fill_template(LEAK_BENCH, "latch leakage template", f)


def node_nets(cell, netlist, e):
    import pex
    found = pex.storage_node_names(netlist, cell, e["nodes"])
    out = []
    for k, n in enumerate(e["nodes"]):
        if len(found[n]) != 1:
            raise GateError(f"{cell}: storage node {n} names {len(found[n])} nets in {Path(netlist).name}")
        out.append((found[n][0], k % 2))
    return out


def figures(r, floor):
    """Bench figures in Liberty units (ns, pJ, pW): keys "D->Q:<entry>",
    "G->Q:<entry>", "leakage:<state>" and "cell_leakage_power"."""
    m, v = r["m"], r["vdd"]
    d, g = r["d"], r["g"]
    f = {}
    for arc, pre in ((f"{d}->{r['q']}", "dq"), (f"{g}->{r['q']}", "gq")):
        f[f"{arc}:cell_rise"] = m[f"{pre}_dly_a"] * 1e9
        f[f"{arc}:cell_fall"] = m[f"{pre}_dly_b"] * 1e9
        f[f"{arc}:rise_transition"] = m[f"{pre}_slw_a"] * 1e9
        f[f"{arc}:fall_transition"] = m[f"{pre}_slw_b"] * 1e9
        f[f"{arc}:rise_power"] = m[f"{pre}_e_a"] * 1e12
        f[f"{arc}:fall_power"] = m[f"{pre}_e_b"] * 1e12
    vals = []
    for k, st in enumerate(r["states"]):
        i = m[f"leak{k}"]
        if abs(i) < floor:
            i = 0.0
        elif i < 0:
            raise GateError(f"{r.get('cell', '')} {r.get('corner', '')}: state {state_name(st)}: the bench's supply "
                            f"current {-i:.3g} A flows back into VDD, beyond the leakage floor {floor:g} A")
        f[f"leakage:{state_name(st)}"] = i * v * 1e12
        vals.append(i * v * 1e12)
    f["cell_leakage_power"] = sum(vals) / len(vals)
    return f


def levels(r, margin, leak=True):
    """Problems of the bench's own levels against the specification's latch
    (leak: and of the leakage bench's operating points)."""
    m, v = r["m"], r["vdd"]
    where = f"{r['cell']} {r['corner']}"
    probs = []
    for key, want, what in (("dq_vq_a", v, f"{r['d']} high while transparent"),
                            ("dq_vq_b", 0.0, f"{r['d']} low while transparent"),
                            ("gq_vq_a", v, f"{r['g']} rising with {r['d']} = 1"),
                            ("gq_vq_b", 0.0, f"{r['g']} rising with {r['d']} = 0"),
                            ("gq_vq_ha", 0.0, f"{r['d']} rising during hold (0 stored)"),
                            ("gq_vq_hb", v, f"{r['d']} falling during hold (1 stored)")):
        if abs(m[key] - want) > margin:
            probs.append(f"{where}: after {what} the bench's {r['q']} is {m[key]:.3f} V, the specification's "
                         f"latch gives {want:g} V")
    for k, st in enumerate(r["states"] if leak else []):
        if abs(m[f"lvq{k}"] - st[r["q"]] * v) > margin:
            probs.append(f"{where}: leakage state {state_name(st)}: the operating point's {r['q']} is "
                         f"{m[f'lvq{k}']:.3f} V")
    return probs


def _num_attr(g, name, where):
    v = [a.value for a in g.items if isinstance(a, lb.Attr) and a.name == name]
    if len(v) != 1:
        raise GateError(f"{where}: {len(v)} '{name}' attributes")
    return v[0]


def liberty_figures(lib_path, cell, r, L):
    """(figures keyed as figures(), problems) of a latch in a Liberty file,
    at the bench's table point."""
    lib = lb.parse(lib_path)
    cg = lb.cells(lib).get(cell)
    name = Path(lib_path).name
    if cg is None:
        raise GateError(f"{name}: cell {cell} missing")
    d, g, q = r["d"], r["g"], r["q"]
    where = f"{cell} {r['corner']}"
    pins = lb.pins(cg)
    probs = direction_problems(pins, r, where)
    for p in (d, g, q):
        if p not in pins:
            raise GateError(f"{name} {cell}: pin {p} missing")
    a, var, p2 = state_group(cg, "latch", where, "latch")
    probs += p2
    if a is not None:
        if a.get("enable") != g or a.get("data_in") != d:
            probs.append(f"{where} latch group: enable {a.get('enable')!r}, data_in {a.get('data_in')!r}; the "
                         f"specification's latch gives enable {g!r}, data_in {d!r}")
    fn = [a.value for a in pins[q].items if isinstance(a, lb.Attr) and a.name == "function"]
    if var is not None and fn != [var]:
        probs.append(f"{where} pin {q}: function {fn}, the latch group's state variable is {var!r}")
    i, j = r["point"]
    f = {}
    for rel, ttype, sense in ((d, "combinational", "positive_unate"), (g, "rising_edge", None)):
        arc = f"{rel}->{q}"
        tg = lb.timing_of(cg, q, rel)
        a = tg.attrs()
        if a.get("timing_type") != ttype:
            probs.append(f"{where} arc {arc}: timing_type {a.get('timing_type')}, the specification's latch "
                         f"gives {ttype}")
        if sense and a.get("timing_sense") != sense:
            probs.append(f"{where} arc {arc}: timing_sense {a.get('timing_sense')}, the specification's latch "
                         f"gives {sense} (Q follows D while transparent)")
        pg = lb.internal_power_of(cg, q, rel)
        for k in sorted(TIME_KEYS):
            try:
                t = lb.table(tg.group(k))
            except GateError as ex:
                raise GateError(f"{name} {where} arc {arc} {k}: {ex}")
            if t.index_1 != L["slew_index_ns"] or t.index_2 != L["load_index_pf"]:
                probs.append(f"{where} arc {arc} {k}: indices {t.index_1} x {t.index_2} differ from the "
                             f"specification's")
            f[f"{arc}:{k}"] = t.at(i, j)
        for k in ("rise_power", "fall_power"):
            t = lb.table(pg.group(k))
            f[f"{arc}:{k}"] = t.at(i, j)
    got = {}
    for lgp in cg.groups("leakage_power"):
        a = lgp.attrs()
        if "when" not in a or "value" not in a:
            raise GateError(f"{name} {cell}: leakage_power group without when/value")
        try:
            hit = [state_name(st) for st in r["states"] if lb.eval_function(a["when"], st)]
        except GateError as ex:
            probs.append(f"{where} leakage_power when {a['when']!r}: {ex}")
            continue
        if len(hit) != 1:
            probs.append(f"{where} leakage_power when {a['when']!r} selects states {hit}, not one state")
            continue
        if hit[0] in got:
            probs.append(f"{where} leakage_power: two groups select state {hit[0]}")
            continue
        got[hit[0]] = float(a["value"])
    names = [state_name(st) for st in r["states"]]
    if sorted(got) != sorted(names):
        probs.append(f"{where} leakage_power when states {sorted(got)}, the specification's latch gives "
                     f"{sorted(names)}")
    for k, v in got.items():
        f[f"leakage:{k}"] = v
    f["cell_leakage_power"] = float(_num_attr(cg, "cell_leakage_power", f"{name} {cell}"))
    return f, probs


def ok_figure(key, lib_v, bench_v, rel, abs_ns):
    lim = rel * abs(bench_v)
    if key.split(":")[-1] in TIME_KEYS:
        lim = max(lim, abs_ns)
    return abs(lib_v - bench_v) <= lim


def judge(lib_path, cell, r, corner_name, margin=None):
    """(problems, notes) of one latch at one corner and point."""
    s = spec()
    t = s["tolerance"]
    rel, abs_ns = t["resim_rel"], t["resim_abs_ns"]
    margin = t["output_level_margin_v"] if margin is None else margin
    r = dict(r, cell=cell, corner=corner_name)
    b = figures(r, float(t["leakage_floor_a"]))
    probs = levels(r, margin)
    lf, p2 = liberty_figures(lib_path, cell, r, s["liberty"])
    probs += p2
    at = "index_1[{}] x index_2[{}]".format(*r["point"])
    for k in b:
        if k not in lf:
            continue  # a missing state: reported above
        if not ok_figure(k, lf[k], b[k], rel, abs_ns):
            probs.append(f"{cell} {corner_name} {figure_name(k, 'arc')} at {at}: Liberty {lf[k]:.6g}, bench {b[k]:.6g}")
    notes = []
    for arc in (f"{r['d']}->{r['q']}", f"{r['g']}->{r['q']}"):
        for a, c in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power")):
            ka, kc = f"{arc}:{a}", f"{arc}:{c}"
            if ka in lf and kc in lf and ok_figure(ka, lf[kc], b[ka], rel, abs_ns) and \
                    ok_figure(kc, lf[ka], b[kc], rel, abs_ns):
                notes.append(f"{cell} {corner_name} at {at}: a swap of arc {arc} {a}/{c} would pass")
    return probs, notes

