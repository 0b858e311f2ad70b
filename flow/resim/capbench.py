"""The input capacitance bench of the re-simulation gate (flow/resim/resim.py):
every input pin of every cell with inputs (the logic cells, the latches, the
flip-flops), at every characterised corner, in every state the cell can
hold. The deck templates flow/resim/pin_cap.sp (one deck per cell, corner
and pin) and flow/resim/pin_cap_edge.sp (one instance and its .meas
statements per edge), written as source; this module only fills in the
numbers and reads the printed results. It shares no measurement code with
flow/char/.

What the bench expects comes from the specification, never from the
Liberty file under test (expected()):
  logic cells ([library] logic_cells): the input and output pins of the
    CDL, the output's function from [library.functions]; the states are
    every combination of the inputs;
  latches ([library.latches]: data D, enable G, output Q): every (D, G, Q)
    but G = 1 with Q != D (6 states; latchbench.expected());
  flip-flops ([library.flops]: data D, clock CLK, reset_b RESET_B,
    output Q): every (CLK, D, RESET_B, Q) but RESET_B = 0 with Q = 1 (12
    states; flopbench.leak_states()).
In each state each input pin moves to its other level: it rises from every
state where it is 0 and falls from every state where it is 1 (edges()).

How a state is reached (plan(); every instance of a deck moves on the same
times, so that they share each stretch of small time steps):
  logic cell: the inputs at the state's levels from the operating point;
  latch: from the operating point with G = 1, D = 0 (Q = 0), D rises at
    LATCH_T["q"] where the state's Q is 1 (Q follows, G = 1); G falls at
    LATCH_T["hold"] where the state's G is 0 (Q held); D moves to the
    state's D at LATCH_T["data"];
  flip-flop: from the operating point in reset (RESET_B = 0, CLK = 0,
    D = 0: Q = 0), D rises at FLOP_T["q"] where the state's Q is 1;
    RESET_B is released at FLOP_T["release"] where the state's RESET_B is
    1; CLK rises at FLOP_T["clock"] (D = Q clocked in; under reset Q stays
    0), falls at FLOP_T["clock_low"] where the state's CLK is 0; D moves to
    the state's D at FLOP_T["data"].
The edge under test starts at the kind's "edge" time. The output's level at
that moment must lie within spec [tolerance] output_level_margin_v of the
state's (the specification's function for a logic cell), else the bench
cannot judge (GateError naming cell, corner, pin and state); at the
window's end it must lie within the margin of the level the specification's
cell gives after the edge (next_output(); a judged problem otherwise).

Each edge (pin_cap.sp): a linear ramp whose [liberty] slew_lower_pct to
slew_upper_pct part lasts the table's least input transition
(slew_index_ns[0]); every output loaded by load_index_pf[0]. Figure: the
charge the pin's source delivers from the edge's start to one full ramp +
SETTLE_NS later (ngspice .meas INTEG), divided by VDD (rising: the charge
drawn; falling: the charge returned). Time step: TRTOL and TMAX_PS below.
The window is long enough for the slowest edge seen: apron_dice_dfrq_1's
RESET_B rising with CLK = 0 and D = 1 writes its master through a NOR2
clock gate, and its figure grew by 16 to 17 % from a 1 ns to a 3 ns settle
(2026-12-18, typical and slow) and by less than 0.06 % from 3 ns to 6 ns
(flow/resim/capstep.py).

Judged (judge(), judge_figures()): each input pin's rise_capacitance must
equal the greatest of its rising edges' figures over every state, and
fall_capacitance the greatest of its falling edges', each within spec
[tolerance] resim_rel on both sides; capacitance the mean of the two
greatest, within resim_rel. A verdict names cell, corner, pin, entry and the
state that gives the greatest, with every state's figure. A note says when
a swap of a pin's rise_capacitance and fall_capacitance would pass.
"""
import sys
from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "char"))
import cellinfo  # noqa: E402  (CDL ports and the specification's functions)
import liberty as lb  # noqa: E402  (Liberty reader only, for the judge)
import ngspice as ng  # noqa: E402  (runner only)
import flopbench  # noqa: E402  (the flip-flops' pins and states)
import latchbench  # noqa: E402  (the latches' pins and states)
from common import GateError, fill_template, spec  # noqa: E402

BENCH = HERE / "pin_cap.sp"
EDGE_BENCH = HERE / "pin_cap_edge.sp"
PIN_CAP = "pincap"      # the key of a cell's capacitance bench in resim.measure()'s result
SETTLE_NS = 3.0         # an edge's window: one full ramp + this
END_NS = 0.5            # simulated past the window's end
# Time step: ngspice's local truncation error control (reltol 1e-4, trtol
# TRTOL, Gear integration) with a largest step of TMAX_PS. The study
# `$PYTHON_EXE flow/resim/capstep.py` (2026-12-18: every pin of every cell,
# state and edge, typical and slow) found every figure within 0.49 % of a
# run with trtol 1 and a 2 ps step (the greatest of each pin and edge within
# 0.44 %), in 80 s of ngspice time against 600 s, and within 0.06 % of a run
# with twice SETTLE_NS. Runs of the same decks on 2026-12-18 with the
# default trtol and a 10 ps step came within 0.60 % of a 2 ps step, in
# twice the time of these settings.
TMAX_PS = 200.0
TRTOL = 2
ENTRIES = ("rise_capacitance", "fall_capacitance", "capacitance")
# The times (ns) of the moves that reach a state and of the edge under test.
LOGIC_T = {"edge": 1.0}
# latch: G = 1 from the start; D to the state's Q; G falls; D to the state's D; the edge
LATCH_T = {"q": 0.5, "hold": 2.5, "data": 4.5, "edge": 6.5}
# flip-flop: in reset from the start; D to the state's Q; RESET_B released
# (3.4 ns before the clock edge: apron_dice_dfrq_1's master takes D only
# once its NOR2 clock gate sees RESET_B high); CLK rises (Q clocked in); CLK
# falls; D to the state's D; the edge
FLOP_T = {"q": 0.5, "release": 1.5, "clock": 5.0, "clock_low": 7.5, "data": 10.0, "edge": 12.5}


def state_name(st):
    """A state {pin: 0/1} as a Liberty `when` text: pins joined by '&', '!' before a 0."""
    return "&".join(p if b else f"!{p}" for p, b in st.items())


def full_ramp(slew, L):
    """A linear ramp's full length whose lower-to-upper threshold part lasts slew."""
    return slew / ((L["slew_upper_pct"] - L["slew_lower_pct"]) / 100.0)


# ---- what the specification expects (never the Liberty file under test) ------------

def expected(cell, s=None, fns=None):
    """{"kind", "inputs", "out", "states", "roles"} of a cell with input
    pins: the input pins (CDL order), its one output, the states the
    specification's cell can hold (each {pin: 0/1}, outputs included for a
    latch or flip-flop, in the order its state names use), and the pins'
    roles (latch: d, g, q; flip-flop: d, ck, rb, q; logic: function). A
    cell without input, or with more than one output, cannot run here."""
    s = spec() if s is None else s
    lib = s["library"]
    if cell in lib.get("latch_cells", []):
        e = latchbench.expected(cell, s)
        return {"kind": "latch", "inputs": list(e["inputs"]), "out": e["q"], "states": [dict(x) for x in e["states"]],
                "roles": {"d": e["d"], "g": e["g"], "q": e["q"]}}
    if cell in lib.get("flop_cells", []):
        e = flopbench.expected(cell, s)
        return {"kind": "flop", "inputs": list(e["inputs"]), "out": e["q"], "states": flopbench.leak_states(e),
                "roles": {"d": e["d"], "ck": e["ck"], "rb": e["rb"], "q": e["q"]}}
    if cell not in lib.get("logic_cells", []):
        raise GateError(f"{cell}: the capacitance bench handles the logic, latch and flip-flop cells of the "
                        "specification")
    fns = cellinfo.functions() if fns is None else fns
    sp = cellinfo.signal_ports(cell)
    ins = [p for p, d in sp if d == "input"]
    outs = [p for p, d in sp if d == "output"]
    if not ins or len(outs) != 1:
        raise GateError(f"{cell}: the capacitance bench needs inputs and one output, the CDL has inputs {ins}, "
                        f"outputs {outs}")
    fn = fns.get(cell)
    if not fn or sorted(fn) != outs:
        raise GateError(f"{cell}: the specification's function names outputs {sorted(fn or {})}, the CDL outputs "
                        f"are {outs}")
    extra = set(lb.function_pins(fn[outs[0]])) - set(ins)
    if extra:
        raise GateError(f"{cell}: the specification's function {fn[outs[0]]!r} names {sorted(extra)}, not CDL inputs")
    return {"kind": "logic", "inputs": ins, "out": outs[0],
            "states": [dict(zip(ins, v)) for v in product((0, 1), repeat=len(ins))],
            "roles": {"function": fn[outs[0]]}}


def edges(e, pin):
    """[(state, "rise" or "fall")] of input `pin`: from every state, the
    pin moves to its other level."""
    if pin not in e["inputs"]:
        raise GateError(f"{pin} is not an input pin ({e['inputs']})")
    return [(dict(st), "rise" if st[pin] == 0 else "fall") for st in e["states"]]


def output_level(e, st):
    """The output's level (0/1) in state st: the state's own for a latch or
    flip-flop, the specification's function for a logic cell."""
    if e["kind"] == "logic":
        return lb.eval_function(e["roles"]["function"], {p: st[p] for p in e["inputs"]})
    return st[e["out"]]


def next_output(e, st, pin):
    """The output's level after `pin` moves from state st, as the
    specification's cell gives it: a logic cell's function; a latch's Q
    follows D while G = 1 and holds otherwise; a flip-flop's Q is 0 while
    RESET_B = 0, takes D at CLK's rising edge, and holds otherwise."""
    new = dict(st)
    new[pin] = 1 - st[pin]
    if e["kind"] == "logic":
        return output_level(e, new)
    r = e["roles"]
    if e["kind"] == "latch":
        return new[r["d"]] if new[r["g"]] == 1 else st[r["q"]]
    if new[r["rb"]] == 0:
        return 0
    if pin == r["ck"] and new[pin] == 1:
        return st[r["d"]]
    return st[r["q"]]


def plan(e, st):
    """(initial levels {input: 0/1}, moves [(time ns, input, level)], edge
    time ns) that reach state st (see the module's description); the
    levels the moves reach must be the state's."""
    r = e["roles"]
    if e["kind"] == "logic":
        init, moves, t = {p: st[p] for p in e["inputs"]}, [], LOGIC_T
    elif e["kind"] == "latch":
        d, g, q = r["d"], r["g"], r["q"]
        init, t = {d: 0, g: 1}, LATCH_T
        moves = [(t["q"], d, st[q]), (t["hold"], g, st[g]), (t["data"], d, st[d])]
    else:
        d, ck, rb, q = r["d"], r["ck"], r["rb"], r["q"]
        init, t = {ck: 0, d: 0, rb: 0}, FLOP_T
        moves = [(t["q"], d, st[q]), (t["release"], rb, st[rb]), (t["clock"], ck, 1), (t["clock_low"], ck, st[ck]),
                 (t["data"], d, st[d])]
    end = dict(init)
    for _, p, lvl in moves:
        end[p] = lvl
    if any(end[p] != st[p] for p in e["inputs"]):
        raise GateError(f"the capacitance bench's stimulus reaches {state_name(end)}, not {state_name(st)}")
    return init, moves, t["edge"]


def pwl(points):
    for (a, _), (b, _) in zip(points, points[1:]):
        if b < a - 1e-12:
            raise GateError(f"stimulus times go back: {points}")
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def source_points(init, moves, pin, edge_pin, t_edge, ramp, v, tstop):
    """The PWL points of input `pin`: its initial level, each move that
    changes it (a ramp of `ramp` ns), and the edge under test if it is
    edge_pin."""
    lvl = init[pin]
    pts = [(0.0, lvl * v)]
    for t, p, new in moves:
        if p == pin and new != lvl:
            pts += [(t, lvl * v), (t + ramp, new * v)]
            lvl = new
    if pin == edge_pin:
        pts += [(t_edge, lvl * v), (t_edge + ramp, (1 - lvl) * v)]
        lvl = 1 - lvl
    pts.append((tstop, lvl * v))
    return pts


def deck(cell, c, netlist, ports, e, pin, L, slew=None):
    """(deck text, edges) of input `pin` of one cell at corner c: one
    instance per edge (edges()); slew: the edges' input transition (ns;
    default the specification's least, [liberty] slew_index_ns[0])."""
    slew = L["slew_index_ns"][0] if slew is None else slew
    cl = L["load_index_pf"][0]
    ramp = full_ramp(slew, L)
    v = c.vdd
    ins, out = e["inputs"], e["out"]
    if sorted(ports) != sorted(ins + [out, "VDD", "VSS"]):
        raise GateError(f"tb_{cell}: extracted ports {ports}, the capacitance bench connects "
                        f"{sorted(ins + [out, 'VDD', 'VSS'])}")
    eds = edges(e, pin)
    t_edge = plan(e, eds[0][0])[2]
    t_end = t_edge + ramp + SETTLE_NS
    tstop = t_end + END_NS
    n6 = lambda x: f"{x:.6g}"  # noqa: E731
    blocks = []
    for k, (st, dr) in enumerate(eds):
        init, moves, te = plan(e, st)
        if te != t_edge:
            raise GateError(f"{cell}: the capacitance bench's edges are not on one time")
        nodes = {p: f"{p.lower()}_{k}" for p in ins}
        nodes.update({out: f"out_{k}", "VDD": "vdd", "VSS": "0"})
        src = [f"V{p}_{k} {nodes[p]} 0 {pwl(source_points(init, moves, p, pin, t_edge, ramp, v, tstop))}"
               for p in ins]
        f = dict(K=str(k), PIN=pin, DIR="rises" if dr == "rise" else "falls", STATE=state_name(st), OUT_PIN=out,
                 OUT_BEFORE=str(output_level(e, st)), OUT_AFTER=str(next_output(e, st, pin)),
                 SOURCES="\n".join(src), PORTS=" ".join(nodes[p] for p in ports), CELL=cell, OUT_NODE=nodes[out],
                 CL=f"{cl:g}", PIN_SOURCE=f"V{pin}_{k}", T_EDGE=n6(t_edge), T_END=n6(t_end),
                 SIGN="-" if dr == "rise" else "", VDD=f"{v:g}")
        blocks.append(fill_template(EDGE_BENCH, "capacitance bench edge template", f).strip())
    stim = stimulus_text(e, ramp)
    src = {"latch": "[library.latches]", "flop": "[library.flops]", "logic": "the CDL and [library.functions]"}
    f = dict(CELL=cell, CORNER=c.name, MODEL=c.model, TEMP=f"{c.temp_c:g}", VDD=f"{v:g}", NETLIST=str(netlist),
             SOURCE_OF_PINS=src[e["kind"]], PIN=pin,
             STATE_TEXT=f"{len(e['states'])} of ({', '.join(e['states'][0])})",
             T_EDGE=n6(t_edge), T_END=n6(t_end), STIMULUS="\n".join("* " + x for x in stim),
             SLEW_LO_PCT=f"{L['slew_lower_pct']:g}", SLEW_HI_PCT=f"{L['slew_upper_pct']:g}", SLEW=f"{slew:g}",
             RAMP=n6(ramp), CL=f"{cl:g}", SETTLE=f"{SETTLE_NS:g}", EDGES="\n\n".join(blocks), TSTOP=n6(tstop),
             TMAX=f"{TMAX_PS:g}", TRTOL=f"{TRTOL:g}")
    return fill_template(BENCH, "capacitance bench template", f), eds


def stimulus_text(e, ramp):
    """Comment lines of a deck: how each kind's states are reached."""
    r = e["roles"]
    rr = f"{ramp:.6g}"
    if e["kind"] == "logic":
        return [f"The inputs ({', '.join(e['inputs'])}) at the state's levels from the operating point; the "
                f"edge at {LOGIC_T['edge']:g} ns."]
    if e["kind"] == "latch":
        t = LATCH_T
        return [f"From the operating point with {r['g']} = 1, {r['d']} = 0 ({r['q']} = 0): {r['d']} rises at {t['q']:g} ns "
                f"where the state's {r['q']} is 1;",
                f"{r['g']} falls at {t['hold']:g} ns where the state's {r['g']} is 0; {r['d']} moves to the state's "
                f"{r['d']} at {t['data']:g} ns; the edge at {t['edge']:g} ns.",
                f"Every move is a full ramp of {rr} ns."]
    t = FLOP_T
    return [f"From the operating point in reset ({r['rb']} = 0, {r['ck']} = 0, {r['d']} = 0: {r['q']} = 0): {r['d']} "
            f"rises at {t['q']:g} ns where the state's {r['q']} is 1;",
            f"{r['rb']} rises at {t['release']:g} ns where the state's {r['rb']} is 1; {r['ck']} rises at "
            f"{t['clock']:g} ns ({r['d']} = {r['q']} clocked in) and falls at {t['clock_low']:g} ns where the "
            f"state's {r['ck']} is 0;",
            f"{r['d']} moves to the state's {r['d']} at {t['data']:g} ns; the edge at {t['edge']:g} ns. Every move "
            f"is a full ramp of {rr} ns."]


def meas_names(n):
    """The .meas results of a deck of n edges."""
    return [f"{x}{k}" for k in range(n) for x in ("cp", "vb", "va")]


def simulate(text, eds, rdir, where):
    """{"edges": eds, "m": {meas: value}} of one deck run in rdir; a result
    ngspice did not print cannot be judged (GateError naming `where`)."""
    res = ng.simulate(text, Path(rdir), name="pincap", raw=False)
    want = meas_names(len(eds))
    miss = [k for k in want if k not in res.meas]
    if miss:
        raise GateError(f"{where}: ngspice printed no result for {miss[:4]} in {rdir}")
    return {"edges": eds, "m": {k: res.meas[k] for k in want}}


def run_pin(cell, c, netlist, e, pin, L, rdir, slew=None):
    """deck() and simulate() of one pin: {"edges", "m"}."""
    import pex
    ports = pex.subckt_ports(netlist, f"tb_{cell}")
    text, eds = deck(cell, c, netlist, ports, e, pin, L, slew)
    return simulate(text, eds, rdir, f"{cell} {c.name} pin {pin}")


# ---- figures and verdict -------------------------------------------------------------------

def pin_figures(e, pin, res, vdd, margin, where):
    """({"rise": [(state name, pF)], "fall": [...]}, problems) of one pin's
    run res ({"edges", "m"}). The output before each edge must be the
    state's (else the bench cannot judge: GateError naming `where`, the pin
    and the state); after it, the level the specification's cell gives (a
    problem otherwise)."""
    out = {"rise": [], "fall": []}
    probs = []
    m = res["m"]
    for k, (st, dr) in enumerate(res["edges"]):
        miss = [x for x in (f"cp{k}", f"vb{k}", f"va{k}") if x not in m]
        if miss:
            raise GateError(f"{where} pin {pin}: the capacitance bench has no result for {miss}")
        name = state_name(st)
        want = output_level(e, st) * vdd
        if abs(m[f"vb{k}"] - want) > margin:
            raise GateError(f"{where} pin {pin} {dr} in state {name}: the bench's {e['out']} is {m[f'vb{k}']:.3f} V "
                            f"before the edge, the state's is {want:g} V: the bench cannot judge")
        after = next_output(e, st, pin) * vdd
        if abs(m[f"va{k}"] - after) > margin:
            probs.append(f"{where} pin {pin} {dr} in state {name}: the bench's {e['out']} is {m[f'va{k}']:.3f} V "
                         f"after the edge, the specification's cell gives {after:g} V")
        out[dr].append((name, m[f"cp{k}"] * 1e12))
    return out, probs


def figures(r, margin):
    """({pin: {"rise": [(state, pF)], "fall": [...]}}, problems) of a
    capacitance bench result r (resim.measure()'s (corner, cell, PIN_CAP)
    entry: "cap" the expected(), "pins" {pin: {"edges", "m"}}, "vdd"). A
    pin without a result cannot be judged."""
    e = r["cap"]
    where = f"{r.get('cell', '')} {r.get('corner', '')}".strip()
    figs, probs = {}, []
    for pin in e["inputs"]:
        if pin not in r.get("pins", {}):
            raise GateError(f"{where} pin {pin}: no capacitance bench result")
        figs[pin], p = pin_figures(e, pin, r["pins"][pin], r["vdd"], margin, where)
        probs += p
    return figs, probs


def greatest_state(pairs):
    """(state, value) of the greatest value among [(state, value)]; the
    first of equal ones. None of them cannot be judged."""
    if not pairs:
        raise GateError("greatest of no state")
    best = pairs[0]
    for x in pairs[1:]:
        if x[1] > best[1]:
            best = x
    return best


def ok_figure(lib_v, bench_v, rel):
    return abs(lib_v - bench_v) <= rel * abs(bench_v)


def judge_figures(cell, corner, figs, lib, rel):
    """(problems, notes) of Liberty values lib {pin: {entry: pF}} against
    bench figures figs {pin: {"rise": [(state, pF)], "fall": [...]}}:
    rise_capacitance the greatest rising edge's figure, fall_capacitance the
    greatest falling edge's, capacitance their mean, each within rel on both
    sides. Each problem names cell, corner, pin, entry and the state of the
    greatest, with every state's figure."""
    probs, notes = [], []
    for pin, f in figs.items():
        g = {}
        for dr in ("rise", "fall"):
            entry = f"{dr}_capacitance"
            if not f[dr]:
                raise GateError(f"{cell} {corner} pin {pin}: no {dr} edge simulated")
            st, val = greatest_state(f[dr])
            g[dr] = (st, val)
            lv = lib[pin][entry]
            if not ok_figure(lv, val, rel):
                each = ", ".join(f"{s} {x:.6g}" for s, x in f[dr])
                probs.append(f"{cell} {corner} pin {pin} {entry}: Liberty {lv:.6g}, bench greatest {val:.6g} "
                             f"(state {st} of {len(f[dr])} states: {each})")
        mean = (g["rise"][1] + g["fall"][1]) / 2
        lv = lib[pin]["capacitance"]
        if not ok_figure(lv, mean, rel):
            probs.append(f"{cell} {corner} pin {pin} capacitance: Liberty {lv:.6g}, bench {mean:.6g} (the mean of "
                         f"the greatest rise_capacitance {g['rise'][1]:.6g}, state {g['rise'][0]}, and the greatest "
                         f"fall_capacitance {g['fall'][1]:.6g}, state {g['fall'][0]})")
        if ok_figure(lib[pin]["fall_capacitance"], g["rise"][1], rel) and \
                ok_figure(lib[pin]["rise_capacitance"], g["fall"][1], rel):
            notes.append(f"{cell} {corner} pin {pin}: a swap of rise_capacitance/fall_capacitance would pass "
                         "(values equal within tolerance)")
    return probs, notes


def liberty_caps(lib_path, cell, pins):
    """{pin: {entry: pF}} of the input pins' capacitance entries of a cell
    in a Liberty file. A missing cell, pin or entry, or one that is not a
    number, cannot be judged (GateError naming cell, pin and entry)."""
    name = Path(lib_path).name
    cg = lb.cells(lb.parse(lib_path)).get(cell)
    if cg is None:
        raise GateError(f"{name}: cell {cell} missing")
    have = lb.pins(cg)
    out = {}
    for p in pins:
        if p not in have:
            raise GateError(f"{name} {cell}: pin {p} missing")
        out[p] = {}
        for k in ENTRIES:
            vals = [a.value for a in have[p].items if isinstance(a, lb.Attr) and a.name == k]
            if not vals:
                raise GateError(f"{name} {cell}: pin {p} has no {k}")
            if len(vals) != 1:
                raise GateError(f"{name} {cell}: pin {p} has {len(vals)} {k} attributes")
            try:
                out[p][k] = float(vals[0])
            except (TypeError, ValueError):
                raise GateError(f"{name} {cell} pin {p}: {k} is not a number: {vals[0]!r}")
    return out


def judge(lib_path, cell, r, corner_name, margin=None):
    """(problems, notes) of one cell's capacitance bench at one corner
    against a Liberty file (judge_figures()), and the bench's output levels
    after each edge against the specification's cell."""
    t = spec()["tolerance"]
    margin = t["output_level_margin_v"] if margin is None else margin
    r = dict(r, cell=cell, corner=corner_name)
    figs, probs = figures(r, margin)
    lib = liberty_caps(lib_path, cell, list(figs))
    p2, notes = judge_figures(cell, corner_name, figs, lib, t["resim_rel"])
    return probs + p2, notes
