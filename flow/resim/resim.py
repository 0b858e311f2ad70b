"""Gate "resim": separate benches re-simulate every cell and compare each
Liberty entry type with them: every point of every delay and transition
table (cell_rise, cell_fall, rise_transition, fall_transition) of every
cell with timing arcs at every characterised corner (the grid benches,
flow/resim/gridbench.py), every input pin's capacitance in every state the
cell can hold (the capacitance benches, flow/resim/capbench.py), the other
entries of the logic cells, latches and flip-flops at the table points
POINTS (the point benches), and every tie cell in its one steady state.

usage: resim.py [--lib DIR] [--pex DIR] [--corners a,b] [--cells a,b]
  --lib  folder of the Liberty files to judge (default: the committed files
         named by spec [corners.*] liberty)
  --pex  take tb_<cell>_pex.spice from DIR/tb_<cell>/ (default: extract
         build/gds/tb_<cell>.gds afresh with flow/pex.py)
  --cells simulate and judge only these cells (default: every cell the
         gate re-simulates)

The bench is the deck template flow/resim/bench.sp, written as source: one
instance of the extracted tb_<cell>, its input driven by a linear ramp, every
figure taken with ngspice's own .meas statements (TRIG/TARG, INTEG, AVG,
FIND, PARAM); this script only fills in the numbers and reads the printed
results. It shares no measurement code with flow/char/characterise.py.

The bench does not read the Liberty file under test. What it expects comes
from the project's sources: the input and output pins from the CDL port
list and its *.PININFO directions (flow/char/cellinfo.py), the function of
each cell from the specification ([library.functions]), and from that
function the sense of each arc, hence the direction of each output edge,
and the input states of leakage. The input transition and the load of each
bench are the specification's table indices ([liberty] slew_index_ns,
load_index_pf) at the point POINTS below; the Liberty tables are then read
at that exact table point (their indices must equal the specification's),
so no interpolation is involved.

The grid benches (gridbench.py; grid_deck() below for the logic cells,
latchbench.grid_deck() and flopbench.grid_deck() for the latches and
flip-flops) simulate the same stimulus as each kind's point bench at every
input transition of [liberty] slew_index_ns and every load of
load_index_pf, one ngspice run per table row (and group of loads), and
judge every point of every delay and transition table of each arc
(judge_grid()); their grid is the specification's, never the file's.

The capacitance benches (capbench.py: the deck templates
flow/resim/pin_cap.sp and flow/resim/pin_cap_edge.sp, written as source;
one ngspice run per cell, corner and input pin, one instance per edge)
judge the input pins of every logic cell, latch and flip-flop: in every
state the specification's cell can hold (a logic cell: every combination
of its inputs; a latch: every (D, G, Q) but G = 1 with Q != D; a
flip-flop: every (CLK, D, RESET_B, Q) but RESET_B = 0 with Q = 1), each
input pin moves to its other level with the table's least input
transition, every output loaded by the least load; the figure is the
charge the pin's source delivers over the edge's window divided by VDD.
A pin's rise_capacitance must equal the greatest of its rising edges'
figures, fall_capacitance the greatest of its falling edges', each within
resim_rel on both sides, and capacitance the mean of the two; a verdict
names cell, corner, pin, entry and the state of the greatest. Every pin
capacitance is judged there alone (capbench.judge()), once per cell and
corner (the bench key PIN_CAP).

Entries judged, per logic cell and corner, at each of the corner's points:
  cell_rise, cell_fall, rise_transition, fall_transition  (time)
  rise_power, fall_power                                  (energy)
  leakage_power of each input state, cell_leakage_power    (leakage: the
      settled supply current at the end of each window, where the
      characteriser uses a DC operating point)
against the bench; and against the specification:
  the input and output pins and their directions;
  function (truth-table equality with the specification's function);
  timing_sense of each arc (the sense the specification's function gives);
  the set of leakage_power `when` states (each must select exactly one
      input state, and every input state must have exactly one);
  the table indices (equal to the specification's).
The bench's output level at each window end is compared with the
specification's function (the layout against the intended logic).

Latch cells (spec latch_cells) get their own benches, flow/resim/latch.sp
and flow/resim/latch_leak.sp, filled and judged by flow/resim/latchbench.py
(its docstring: the D->Q and G rising->Q arcs, internal energy and
leakage per state, at the same table points, and the grid of both arcs'
delay and transition tables; expectations from spec [library.latches]). Their setup, hold and pulse width are checked by
the separate gate flow/resim/constraints.py.

Flip-flop cells (spec flop_cells) get their own bench, flow/resim/flop.sp,
filled and judged by flow/resim/flopbench.py (its docstring: CLK rising->Q
rise and fall, and RESET_B falling->Q fall, the clear arc, at the same
table points, with their internal energy, and the grid of both arcs' delay
and transition tables; expectations from spec
[library.flops] and [flop]), and per corner the bench
flow/resim/flop_leak.sp (leakage of the twelve states the specification's
flip-flop can hold). Their
setup, hold, recovery, removal and pulse widths are checked by
flow/resim/constraints.py.

Tie cells (spec tie_cells) get their own bench, flow/resim/tie.sp, written
as source and reading no Liberty file either: one instance of the extracted
tb_<cell> under VDD, output unloaded, for TIE_TSTOP_NS; .meas takes the mean
supply current over the last STATIC_NS and the output level at the end.
A settled supply current (of any bench) whose magnitude is below spec
[tolerance] leakage_floor_a is below what the bench resolves and counts as
0; one back into VDD beyond it cannot be judged.
Judged per tie cell and corner (judge_tie): the output level against the
specification's constant function (within output_level_margin_v); the
Liberty file's pins and directions (the CDL's), the output's function
against the specification's (by value), no timing or internal_power group,
exactly one leakage_power group and no `when` on it, and its value and
cell_leakage_power against the bench (within resim_rel).
Verdict: a time figure passes when |liberty - bench| <= max(resim_rel *
|bench|, resim_abs_ns); every other figure when |liberty - bench| <=
resim_rel * |bench| (spec [tolerance]). The report also says, for each
rise/fall (or state) pair, whether the bench would catch the two Liberty
values being swapped at this point (the capacitance bench: whether a swap
of a pin's rise_capacitance and fall_capacitance would pass). A run that
judged no bench at all, or lacks a bench (point, grid or capacitance) of a
selected corner and cell, cannot decide and fails.
"""
import argparse
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent
FLOW = HERE.parent
sys.path.insert(0, str(FLOW))
sys.path.insert(0, str(FLOW / "char"))
import cellinfo  # noqa: E402  (CDL ports and the specification's functions)
import liberty as lb  # noqa: E402  (Liberty reader only)
import ngspice as ng  # noqa: E402  (runner only)
import latchbench as latch  # noqa: E402  (the latches' bench, flow/resim/latchbench.py)
import flopbench as flop  # noqa: E402  (the flip-flops' bench, flow/resim/flopbench.py)
import gridbench  # noqa: E402  (every point of the delay and transition tables, flow/resim/gridbench.py)
import capbench  # noqa: E402  (every input pin's capacitance in every state, flow/resim/capbench.py)
from flopbench import direction_problems  # noqa: E402  (pins and directions against the CDL's)
from common import GateError, ROOT, fill_template, main_wrapper, require_file, run_dir, spec  # noqa: E402

BENCH = HERE / "bench.sp"
TIE_BENCH = HERE / "tie.sp"
TIE_POINT = "steady"      # the key of a tie cell's one bench (it has no table point)
GRID = gridbench.GRID     # the key of a cell's grid bench (every point of its delay and transition tables)
PIN_CAP = capbench.PIN_CAP  # the key of a cell's capacitance bench (every input pin in every state)
TIE_TSTOP_NS = 20.0       # the tie bench's length
TIE_TMAX_PS = 100.0
# Table points (index_1 position, index_2 position) per corner. The first of
# each corner is chosen where the rise and fall figures of both cells differ
# by more than the tolerance, so that swapped edges are caught (the report
# lists any pair that is not); (1, 1) is the point of the Verilog models'
# specify delays (flow/verilog.py POINT, typical corner) and of the figures
# quoted in the documentation, at both corners.
POINTS = {"typical": [(0, 4), (1, 1)], "slow": [(1, 4), (1, 1)]}
WINDOW_SETTLE_NS = 25.0   # window = full ramp + this
STATIC_NS = 3.0           # static current: mean over a window's last STATIC_NS
TA_NS = 2.0               # edge A start
GAP_NS = 2.0              # window end to the next edge
TMAX_PS = 1.0


def default_jobs():
    """Parallel ngspice runs: common.jobs() ($APRON_JOBS, else the cores)."""
    import common
    return common.jobs()


def netlist_for(cell, pex_dir, rroot):
    top = f"tb_{cell}"
    if pex_dir:
        p = Path(pex_dir) / top / f"{top}_pex.spice"
        return require_file(p, "extracted netlist").resolve()
    import pex
    return pex.extract(top, outdir=rroot / "pex" / top).resolve()


# ---- what the specification expects (never the Liberty file under test) ---------

def senses(expr, pin, inputs):
    """Senses of `expr` in input `pin` over every assignment of the other
    inputs: a subset of {"positive_unate", "negative_unate"}."""
    others = [q for q in inputs if q != pin]
    out = set()
    for vals in product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        f0 = lb.eval_function(expr, {**side, pin: 0})
        f1 = lb.eval_function(expr, {**side, pin: 1})
        if f0 != f1:
            out.add("positive_unate" if f1 else "negative_unate")
    return out


def state_name(vals):
    """Name of an input state {pin: 0/1}: the pins joined by '&', '!' before a 0."""
    return "&".join(p if b else f"!{p}" for p, b in vals.items())


def expected_tie(cell, fns=None):
    """What the tie bench and its judge expect of tie cell `cell`, from the
    CDL port list and the specification's function: {"kind": "tie", "out",
    "inputs" (none), "outputs", "function", "level" (0 or 1)}. A tie cell has
    one output, no input, and a constant function."""
    fns = cellinfo.functions() if fns is None else fns
    sp = cellinfo.signal_ports(cell)
    ins = [p for p, d in sp if d == "input"]
    outs = [p for p, d in sp if d == "output"]
    if ins or len(outs) != 1:
        raise GateError(f"{cell}: a tie cell has one output and no input, the CDL has inputs {ins}, outputs {outs}")
    fn = fns.get(cell)
    if not fn or sorted(fn) != outs:
        raise GateError(f"{cell}: the specification's function names outputs {sorted(fn or {})}, "
                        f"the CDL outputs are {outs}")
    expr = fn[outs[0]]
    named = lb.function_pins(expr)
    if named:
        raise GateError(f"{cell}: the specification's function {expr!r} names {named}; a tie cell's is a constant")
    return {"kind": "tie", "out": outs[0], "inputs": [], "outputs": outs, "function": expr,
            "level": lb.eval_function(expr, {})}


def expected(cell, fns=None):
    """What the bench and the judge expect of `cell`, from the CDL port list
    and the specification's function: {"kind": "logic", "in", "out",
    "inputs", "outputs", "function", "sense", "states"}. The bench handles
    one input and one output. A cell of the specification's tie_cells gets
    expected_tie() instead."""
    if cell in spec()["library"].get("tie_cells", []):
        return expected_tie(cell, fns)
    fns = cellinfo.functions() if fns is None else fns
    sp = cellinfo.signal_ports(cell)
    ins = [p for p, d in sp if d == "input"]
    outs = [p for p, d in sp if d == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise GateError(f"{cell}: the bench handles one input and one output, the CDL has inputs {ins}, "
                        f"outputs {outs}")
    fn = fns.get(cell)
    if not fn or sorted(fn) != sorted(outs):
        raise GateError(f"{cell}: the specification's function names outputs {sorted(fn or {})}, "
                        f"the CDL outputs are {outs}")
    inp, outp = ins[0], outs[0]
    expr = fn[outp]
    extra = set(lb.function_pins(expr)) - set(ins)
    if extra:
        raise GateError(f"{cell}: the specification's function {expr!r} names {sorted(extra)}, not CDL inputs")
    ss = senses(expr, inp, ins)
    if len(ss) != 1:
        raise GateError(f"{cell}: the specification's function {expr!r} is "
                        f"{'not unate' if ss else 'independent of'} {inp}; the bench needs a unate arc")
    states = [dict(zip(ins, st)) for st in product((0, 1), repeat=len(ins))]
    return {"kind": "logic", "in": inp, "out": outp, "inputs": ins, "outputs": outs, "function": expr,
            "sense": ss.pop(), "states": [state_name(v) for v in states]}


# ---- bench -------------------------------------------------------------------------

def edge_times(slew, L, settle):
    """(full ramp, window, edge A start, edge B start, stop) in ns of a
    bench whose input rises at TA_NS and falls GAP_NS after edge A's
    window (full ramp + settle) ends."""
    ramp = gridbench.full_ramp(slew, L)
    w = ramp + settle
    ta = TA_NS
    tb = ta + w + GAP_NS
    return ramp, w, ta, tb, tb + w + GAP_NS


def fill_bench(cell, c, netlist, ports, in_pin, out_pin, sense, slew, cl, L):
    lo, hi, mid = L["slew_lower_pct"], L["slew_upper_pct"], L["delay_threshold_pct"]
    ramp, w, ta, tb, tstop = edge_times(slew, L, WINDOW_SETTLE_NS)
    v = c.vdd
    out_up_a = sense == "positive_unate"
    nodes = {in_pin: "in", out_pin: "out", "VDD": "vdd", "VSS": "0"}
    if set(ports) != set(nodes):
        raise GateError(f"tb_{cell}: extracted ports {ports}, the bench connects {sorted(nodes)}")
    vlo, vhi = v * lo / 100.0, v * hi / 100.0
    f = dict(CELL=cell, IN_PIN=in_pin, OUT_PIN=out_pin, CORNER=c.name, MODEL=c.model,
             TEMP=f"{c.temp_c:g}", VDD=f"{v:g}", NETLIST=str(netlist), SLEW=f"{slew:g}",
             SLEW_LO_PCT=f"{lo:g}", SLEW_HI_PCT=f"{hi:g}", RAMP=f"{ramp:.6g}", CL=f"{cl:g}",
             TA=f"{ta:g}", TA_END=f"{ta + ramp:.6g}", TB=f"{tb:.6g}", TB_END=f"{tb + ramp:.6g}",
             TSTOP=f"{tstop:.6g}", W=f"{w:.6g}", TA_W=f"{ta + w:.6g}", TA_WS=f"{ta + w - STATIC_NS:.6g}",
             TB_W=f"{tb + w:.6g}", TB_WS=f"{tb + w - STATIC_NS:.6g}", TMAX=f"{TMAX_PS:g}",
             STATIC=f"{STATIC_NS:g}",
             PORTS=" ".join(nodes[p] for p in ports), VMID=f"{v * mid / 100.0:.6g}",
             DIR_A="RISE" if out_up_a else "FALL", DIR_B="FALL" if out_up_a else "RISE",
             VFIRST_A=f"{vlo if out_up_a else vhi:.6g}", VSECOND_A=f"{vhi if out_up_a else vlo:.6g}",
             VFIRST_B=f"{vhi if out_up_a else vlo:.6g}", VSECOND_B=f"{vlo if out_up_a else vhi:.6g}",
             LOADE_A=f"{cl * 1e-12 * v * v:.6g}" if out_up_a else "0",
             LOADE_B="0" if out_up_a else f"{cl * 1e-12 * v * v:.6g}")
    return fill_template(BENCH, "resim bench template", f)


GRID_MEAS = ["dly_a", "slw_a", "vout_a", "dly_b", "slw_b", "vout_b"]
GRID_INSTANCES = 1   # instances of the grid deck per load


def grid_deck(cell, c, netlist, ports, e, row, L, loads=None):
    """The grid deck (flow/resim/grid.sp) of one logic cell at corner c and
    table row `row`: the stimulus of the point bench (the input rises, then
    falls) with the row's input transition, one instance per load of
    [liberty] load_index_pf (loads: these load indices only); each
    instance's delay, transition and output level at each window's end, by
    .meas, each name ending in _<load index>."""
    in_pin, out_pin, sense = e["in"], e["out"], e["sense"]
    lo, hi, mid = L["slew_lower_pct"], L["slew_upper_pct"], L["delay_threshold_pct"]
    slew = L["slew_index_ns"][row]
    ramp, w, ta, tb, tstop = edge_times(slew, L, gridbench.SETTLE_NS)
    v = c.vdd
    if set(ports) != {in_pin, out_pin, "VDD", "VSS"}:
        raise GateError(f"tb_{cell}: extracted ports {ports}, the grid bench connects "
                        f"{sorted([in_pin, out_pin, 'VDD', 'VSS'])}")
    up_a = sense == "positive_unate"
    da, db = ("RISE", "FALL") if up_a else ("FALL", "RISE")
    vlo, vhi = v * lo / 100.0, v * hi / 100.0
    n6 = lambda x: f"{x:.6g}"  # noqa: E731
    inst = [f"VSUP vdd 0 DC {v:g}",
            f"VIN in 0 DC 0 PWL(0 0 {n6(ta)}n 0 {n6(ta + ramp)}n {v:g} {n6(tb)}n {v:g} {n6(tb + ramp)}n 0 "
            f"{n6(tstop)}n 0)"]
    meas = []
    vm = n6(v * mid / 100.0)
    for j in (range(len(L["load_index_pf"])) if loads is None else loads):
        cl = L["load_index_pf"][j]
        nodes = {in_pin: "in", out_pin: f"out_{j}", "VDD": "vdd", "VSS": "0"}
        o = f"v(out_{j})"
        inst += [f"CL_{j} out_{j} 0 {cl:g}p", f"X_{j} " + " ".join(nodes[p] for p in ports) + f" tb_{cell}"]
        fa, sa = (vlo, vhi) if up_a else (vhi, vlo)
        meas += [f"* load index_2[{j}] = {cl:g} pF",
                 f".meas tran dly_a_{j} TRIG v(in) VAL={vm} TD={n6(ta)}n RISE=1 TARG {o} VAL={vm} TD={n6(ta)}n {da}=1",
                 f".meas tran slw_a_{j} TRIG {o} VAL={n6(fa)} TD={n6(ta)}n {da}=1 TARG {o} VAL={n6(sa)} TD={n6(ta)}n "
                 f"{da}=1",
                 f".meas tran vout_a_{j} FIND {o} AT={n6(ta + w)}n",
                 f".meas tran dly_b_{j} TRIG v(in) VAL={vm} TD={n6(tb)}n FALL=1 TARG {o} VAL={vm} TD={n6(tb)}n {db}=1",
                 f".meas tran slw_b_{j} TRIG {o} VAL={n6(sa)} TD={n6(tb)}n {db}=1 TARG {o} VAL={n6(fa)} TD={n6(tb)}n "
                 f"{db}=1",
                 f".meas tran vout_b_{j} FIND {o} AT={n6(tb + w)}n"]
    stim = [f"Logic cell {cell}, input {in_pin}, output {out_pin} ({sense} by the specification's function):",
            f"{in_pin} rises at {n6(ta)} ns ({out_pin} {'rises' if up_a else 'falls'}) and falls at {n6(tb)} ns "
            f"({out_pin} {'falls' if up_a else 'rises'});",
            f"each edge's window lasts {n6(w)} ns from its start; load j on out_j."]
    return gridbench.fill(cell, c, netlist, row, L, stim, inst, meas, tstop, loads)


def grid_figures(r):
    """{(input, output, table): {(i, j): ns}} of a logic cell's grid bench
    (r["rows"]: {row: {meas: value}}): edge A (input rising) gives the
    output's edge that the specification's sense says."""
    up_a = r["sense"] == "positive_unate"
    ka, kb = ("rise", "fall") if up_a else ("fall", "rise")
    out = {}
    pts = gridbench.per_load(r["rows"], GRID_MEAS, f"{r['cell']} {r['corner']}")
    for (i, j), m in pts.items():
        for key, val in ((f"cell_{ka}", m["dly_a"]), (f"cell_{kb}", m["dly_b"]),
                         (f"{ka}_transition", m["slw_a"]), (f"{kb}_transition", m["slw_b"])):
            out.setdefault((r["in"], r["out"], key), {})[(i, j)] = val * 1e9
    return out


def grid_levels(r, margin, L):
    """Problems of the grid bench's output levels at each window's end
    against the specification's function."""
    probs = []
    pts = gridbench.per_load(r["rows"], GRID_MEAS, f"{r['cell']} {r['corner']}")
    for (i, j), m in sorted(pts.items()):
        for key, level in (("vout_a", 1), ("vout_b", 0)):
            want = lb.eval_function(r["function"], {r["in"]: level}) * r["vdd"]
            if abs(m[key] - want) > margin:
                probs.append(f"{r['cell']} {r['corner']} grid bench at {gridbench.point_text(i, j, L)}: with "
                             f"{r['in']}={level} the output is {m[key]:.3f} V, the specification's function "
                             f"{r['function']!r} says {want:g} V")
    return probs


def fill_tie_bench(cell, c, netlist, ports, out_pin, function, level):
    """The tie bench (TIE_BENCH) of one tie cell at corner c."""
    nodes = {out_pin: "out", "VDD": "vdd", "VSS": "0"}
    if set(ports) != set(nodes):
        raise GateError(f"tb_{cell}: extracted ports {ports}, the tie bench connects {sorted(nodes)}")
    f = dict(CELL=cell, OUT_PIN=out_pin, CORNER=c.name, MODEL=c.model, TEMP=f"{c.temp_c:g}", VDD=f"{c.vdd:g}",
             NETLIST=str(netlist), PORTS=" ".join(nodes[p] for p in ports), TSTOP=f"{TIE_TSTOP_NS:g}",
             TS=f"{TIE_TSTOP_NS - STATIC_NS:g}", STATIC=f"{STATIC_NS:g}", TMAX=f"{TIE_TMAX_PS:g}",
             FUNCTION=repr(function), VWANT=f"{level * c.vdd:g}")
    return fill_template(TIE_BENCH, "resim tie bench template", f)


def bench_cells(s=None):
    """The cells the gate re-simulates: the logic cells, the tie cells, then
    the latch cells (flow/resim/latchbench.py), then the flip-flop cells
    (flow/resim/flopbench.py)."""
    s = spec() if s is None else s
    return (list(s["library"]["logic_cells"]) + list(s["library"].get("tie_cells", []))
            + list(s["library"].get("latch_cells", [])) + list(s["library"].get("flop_cells", [])))


def points_of(corner_name, cell, s=None):
    """The bench points of a cell at a corner: POINTS, GRID (every point
    of the delay and transition tables) and PIN_CAP (every input pin in
    every state) for a logic, latch or flip-flop cell, the one TIE_POINT
    for a tie cell."""
    s = spec() if s is None else s
    if cell in s["library"].get("tie_cells", []):
        return [TIE_POINT]
    return POINTS.get(corner_name, []) + [GRID, PIN_CAP]


MEAS = {"logic": ["dly_a", "slw_a", "qs_a", "is_a", "vout_a", "e_a",
                  "dly_b", "slw_b", "qs_b", "is_b", "vout_b", "e_b"],
        "tie": ["is_t", "vout_t"],
        "latch": latch.MEAS,
        "flop": flop.DELAY_MEAS + ["ck_qs_r", "ck_qs_f", "ck_vq_fb", "r0_qs", "r1_qs"]}


def measure(pex_dir=None, corner_names=None, rundir=None, jobs_n=None, cells=None):
    """Run the benches of every cell and characterised corner: the point
    benches (POINTS; a tie cell's one steady state) and, for every cell
    with timing arcs, the grid benches (flow/resim/gridbench.py: one run
    per table row with every load) and the capacitance benches
    (flow/resim/capbench.py: one run per input pin, an instance per state
    and edge). Reads no Liberty file: pins, function
    and sense from expected() (latchbench.expected(), flopbench.expected()),
    input transitions and loads from the specification's table indices.
    cells: only these cells (default: bench_cells()). jobs_n: parallel
    ngspice runs (default: common.jobs()), one thread each.

    Returns {(corner, cell, (i, j)): {"point": (i, j), "m": {meas: value},
    "in", "out", "function", "sense", "states", "vdd"}} for the point
    benches, and {(corner, cell, GRID): {"bench": "grid", "point": GRID,
    "rows": {i: {meas: value}}, ...}} for the grid benches, and
    {(corner, cell, PIN_CAP): {"bench": "pincap", "point": PIN_CAP, "cap":
    capbench.expected(), "pins": {pin: {"edges", "m"}}, ...}} for the
    capacitance benches."""
    s = spec()
    L = s["liberty"]
    rroot = Path(rundir) if rundir else run_dir("resim")
    import pex
    out, jobs, nets, devices, grids, caps = {}, [], {}, {}, [], []
    fns = cellinfo.functions()
    for c in ng.corners(characterised=True, names=corner_names):
        if c.name not in POINTS:
            raise GateError(f"no resim table point for corner {c.name}")
        for cell in (bench_cells(s) if cells is None else cells):
            if cell in s["library"].get("latch_cells", []):
                e = latch.expected(cell, s)
            elif cell in s["library"].get("flop_cells", []):
                e = flop.expected(cell, s)
            else:
                e = expected(cell, fns)
            if cell not in nets:
                nets[cell] = netlist_for(cell, pex_dir, rroot)
                devices[cell] = sum(1 for x in nets[cell].read_text().splitlines() if x[:1] in "Xx")
            netlist = nets[cell]
            ports = pex.subckt_ports(netlist, f"tb_{cell}")
            if e["kind"] != "tie":
                grids.append((c, cell, netlist, ports, e))
                caps.append((c, cell, netlist, ports, e))
            if e["kind"] == "tie":
                deck = fill_tie_bench(cell, c, netlist, ports, e["out"], e["function"], e["level"])
                jobs.append(((c.name, cell, TIE_POINT), deck, rroot / c.name / cell / "tie",
                             dict(e, point=TIE_POINT, vdd=c.vdd)))
                continue
            if e["kind"] == "flop":
                for i, j in POINTS[c.name]:
                    if not (0 <= i < len(L["slew_index_ns"]) and 0 <= j < len(L["load_index_pf"])):
                        raise GateError(f"resim point ({i}, {j}) of {c.name} is outside the specification's table")
                    slew, cl = L["slew_index_ns"][i], L["load_index_pf"][j]
                    deck = flop.delay_deck(cell, c, netlist, ports, e, slew, cl, L)
                    # the leakage deck: once per flip-flop and corner (flop.corner_runs)
                    per_corner = (cell, c, netlist, ports, e, L, rroot / c.name / cell / "corner")
                    jobs.append(((c.name, cell, (i, j)), (deck, per_corner), rroot / c.name / cell / f"p{i}{j}",
                                 dict(e, point=(i, j), vdd=c.vdd, slew=slew, cl=cl)))
                continue
            if e["kind"] == "latch":
                nn = latch.node_nets(cell, netlist, e)
                leak = latch.fill_leak(cell, c, netlist, ports, e, nn)
                for i, j in POINTS[c.name]:
                    if not (0 <= i < len(L["slew_index_ns"]) and 0 <= j < len(L["load_index_pf"])):
                        raise GateError(f"resim point ({i}, {j}) of {c.name} is outside the specification's table")
                    deck = latch.fill_bench(cell, c, netlist, ports, e, L["slew_index_ns"][i], L["load_index_pf"][j], L)
                    jobs.append(((c.name, cell, (i, j)), (deck, leak), rroot / c.name / cell / f"p{i}{j}",
                                 dict(e, point=(i, j), vdd=c.vdd)))
                continue
            for i, j in POINTS[c.name]:
                if not (0 <= i < len(L["slew_index_ns"]) and 0 <= j < len(L["load_index_pf"])):
                    raise GateError(f"resim point ({i}, {j}) of {c.name} is outside the specification's table")
                slew, cl = L["slew_index_ns"][i], L["load_index_pf"][j]
                deck = fill_bench(cell, c, netlist, ports, e["in"], e["out"], e["sense"], slew, cl, L)
                jobs.append(((c.name, cell, (i, j)), deck, rroot / c.name / cell / f"p{i}{j}",
                             dict(e, point=(i, j), vdd=c.vdd)))

    # the grid benches of every cell with timing arcs, after the point benches
    for c, cell, netlist, ports, e in grids:
        mod = {"logic": sys.modules[__name__], "latch": latch, "flop": flop}[e["kind"]]
        for i in gridbench.rows(L):
            for loads in gridbench.load_groups(devices[cell], mod.GRID_INSTANCES, L):
                deck = mod.grid_deck(cell, c, netlist, ports, e, i, L, loads)
                jobs.append(((c.name, cell, (GRID, i, loads[0])), deck,
                             rroot / c.name / cell / f"grid{i}_{loads[0]}",
                             dict(e, bench="grid", row=i, loads=loads, vdd=c.vdd, grid_meas=mod.GRID_MEAS)))

    # the capacitance benches of every cell with inputs: one run per input pin
    for c, cell, netlist, ports, e in caps:
        ce = capbench.expected(cell, s, fns)
        for pin in ce["inputs"]:
            deck, eds = capbench.deck(cell, c, netlist, ports, ce, pin, L)
            jobs.append(((c.name, cell, (PIN_CAP, pin)), deck, rroot / c.name / cell / f"pincap_{pin}",
                         dict(e, bench=PIN_CAP, cap=ce, pin=pin, edges=eds, vdd=c.vdd)))

    def one(job):
        key, deck, rd, r = job
        if r.get("bench") == "grid":
            res = ng.simulate(deck, rd, name="grid", raw=False)
            want = [f"{x}_{j}" for j in r["loads"] for x in r["grid_meas"]]
            miss = [k for k in want if k not in res.meas]
            if miss:
                raise GateError(f"{key[1]} {key[0]} grid row {r['row']} loads {r['loads']}: ngspice printed no result "
                                f"for {miss[:4]}")
            return key, dict(r, m={k: res.meas[k] for k in want})
        if r.get("bench") == PIN_CAP:
            got = capbench.simulate(deck, r["edges"], rd, f"{key[1]} {key[0]} pin {r['pin']}")
            return key, dict(r, m=got["m"])
        if r["kind"] == "latch":
            res = ng.simulate(deck[0], rd, name="bench", raw=False)
            lk = ng.simulate(deck[1], rd, name="leak", raw=False)
            res.meas.update(lk.meas)
            want = MEAS["latch"] + [f"{x}{k}" for k in range(len(r["states"])) for x in ("leak", "lvq")]
        elif r["kind"] == "flop":
            res = ng.simulate(deck[0], rd, name="bench", raw=False)
            res.meas.update(flop.corner_runs(*deck[1]))
            want = MEAS["flop"]
        else:
            res = ng.simulate(deck, rd, name="bench", raw=False)
            want = MEAS[r["kind"]]
        miss = [k for k in want if k not in res.meas]
        if miss:
            raise GateError(f"{key[1]} {key[0]} {key[2]}: ngspice printed no result for {miss}")
        return key, dict(r, m=res.meas)

    # the runs start by their cost (run_cost()), the largest first, so that
    # the workers end together; the results keep the order of `jobs`. The
    # first run that fails cancels the runs not yet started.
    order = sorted(range(len(jobs)), key=lambda k: -run_cost(jobs[k], devices))
    with ThreadPoolExecutor(max_workers=max(1, jobs_n or default_jobs())) as ex:
        futs = {k: ex.submit(one, jobs[k]) for k in order}
        wait(list(futs.values()), return_when=FIRST_EXCEPTION)
        failed = [k for k in range(len(jobs)) if futs[k].done() and futs[k].exception() is not None]
        if failed:
            for f in futs.values():
                f.cancel()
            raise futs[failed[0]].exception()
        results = [futs[k].result() for k in range(len(jobs))]
    for key, r in results:
        if isinstance(key[2], tuple) and key[2][0] == GRID:
            # the rows of one grid: one entry
            g = out.setdefault((key[0], key[1], GRID),
                               dict({k: v for k, v in r.items() if k not in ("m", "row", "loads", "grid_meas")},
                                    point=GRID, rows={}))
            g["rows"].setdefault(r["row"], {}).update(r["m"])
        elif isinstance(key[2], tuple) and key[2][0] == PIN_CAP:
            # the pins of one capacitance bench: one entry
            g = out.setdefault((key[0], key[1], PIN_CAP),
                               dict({k: v for k, v in r.items() if k not in ("m", "pin", "edges")},
                                    point=PIN_CAP, pins={}))
            g["pins"][r["pin"]] = {"edges": r["edges"], "m": r["m"]}
        else:
            out[key] = r
    return out


def run_cost(job, devices):
    """A run's relative cost for the order in which measure() starts them:
    the devices of the cell's extracted netlist (devices: {cell: count})
    times the instances of its deck (a grid deck: those of each of its
    loads; a capacitance deck: one per edge; a latch's or flip-flop's point
    deck counted twice, for its leakage deck or its corner's leakage
    deck)."""
    key, deck, rd, r = job
    inst = {"logic": 1, "tie": 0.2, "latch": 2, "flop": 3}[r["kind"]]
    if r.get("bench") == PIN_CAP:
        inst = len(r["edges"])
    elif r.get("bench") == "grid":
        inst *= len(r["loads"])
    elif r["kind"] in ("latch", "flop"):
        inst *= 2
    return inst * devices.get(key[1], 1)


def leakage_floor():
    """spec [tolerance] leakage_floor_a (A): a bench's settled supply
    current below it is below what the bench resolves."""
    t = spec()["tolerance"]
    if "leakage_floor_a" not in t:
        raise GateError("spec [tolerance] leakage_floor_a missing")
    return float(t["leakage_floor_a"])


def resolved(i, floor, where):
    """The bench's settled supply current as a leakage: 0 when |i| < floor;
    a current back into VDD beyond the floor cannot be judged (GateError)."""
    if abs(i) < floor:
        return 0.0
    if i < 0:
        raise GateError(f"{where}: the bench's supply current {-i:.3g} A flows back into VDD, beyond the "
                        f"leakage floor {floor:g} A")
    return i


def figures(r):
    """Bench figures in Liberty units (ns, pF, pJ, pW) keyed like Liberty
    entries; leakage as "leakage:<state>" (state_name of the input state).
    A tie bench gives "leakage" (its one state), "cell_leakage_power" (the
    same) and "vout"."""
    m, v = r["m"], r["vdd"]
    floor = leakage_floor()
    if r.get("kind") == "tie":
        leak = resolved(-m["is_t"], floor, f"{r.get('cell', '')} {r.get('corner', '')}".strip()) * v * 1e12
        return {"leakage": leak, "cell_leakage_power": leak, "vout": m["vout_t"]}
    up_a = r["sense"] == "positive_unate"
    f = {}
    ka, kb = ("rise", "fall") if up_a else ("fall", "rise")
    f[f"cell_{ka}"] = m["dly_a"] * 1e9
    f[f"cell_{kb}"] = m["dly_b"] * 1e9
    f[f"{ka}_transition"] = m["slw_a"] * 1e9
    f[f"{kb}_transition"] = m["slw_b"] * 1e9
    f[f"{ka}_power"] = m["e_a"] * 1e12
    f[f"{kb}_power"] = m["e_b"] * 1e12
    inp = r["in"]
    # edge A ends with the input high, edge B with it low
    where = f"{r.get('cell', '')} {r.get('corner', '')}".strip()
    f["leakage:" + state_name({inp: 0})] = resolved(-m["is_b"], floor, where) * v * 1e12
    f["leakage:" + state_name({inp: 1})] = resolved(-m["is_a"], floor, where) * v * 1e12
    f["cell_leakage_power"] = (f["leakage:" + state_name({inp: 0})] + f["leakage:" + state_name({inp: 1})]) / 2
    f["vout_a"] = m["vout_a"]
    f["vout_b"] = m["vout_b"]
    return f


TIME_KEYS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
ARC_KEYS = sorted(TIME_KEYS) + ["rise_power", "fall_power"]
PAIRS = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power")]


def _tables(g, keys, where=""):
    """{entry: Table} of the tables `keys` of group g (timing or
    internal_power); a missing or garbled one cannot be judged (GateError
    naming `where` and the entry)."""
    out = {}
    for k in keys:
        try:
            out[k] = lb.table(g.group(k))
        except GateError as ex:
            raise GateError(f"{where} {k}: {ex}")
    return out


def liberty_figures(lib_path, cell, r, L=None):
    """(figures, problems) of a Liberty file at the bench's exact table
    point, and what the file says against the specification (pins,
    function, timing_sense, leakage states, table indices). An entry the
    figures need that is missing raises GateError naming cell, pin and entry."""
    L = spec()["liberty"] if L is None else L
    lib = lb.parse(lib_path)
    cg = lb.cells(lib).get(cell)
    if cg is None:
        raise GateError(f"{Path(lib_path).name}: cell {cell} missing")
    i, j = r["point"]
    inp, outp = r["in"], r["out"]
    corner = r.get("corner", "")
    probs = []
    where = f"{cell} {corner}".rstrip()
    # pins and directions
    pins = lb.pins(cg)
    probs += direction_problems(pins, r, where)
    for p in (inp, outp):
        if p not in pins:
            raise GateError(f"{Path(lib_path).name} {cell}: pin {p} missing")
    # function: truth-table equality with the specification's
    fg = [a.value for a in pins[outp].items if isinstance(a, lb.Attr) and a.name == "function"]
    if len(fg) != 1:
        probs.append(f"{where} pin {outp}: {len(fg)} function attributes, the specification gives {r['function']!r}")
    else:
        extra = set(lb.function_pins(fg[0])) - set(r["inputs"])
        if extra:
            probs.append(f"{where} pin {outp}: function {fg[0]!r} names {sorted(extra)}, not inputs of the cell")
        else:
            for st in product((0, 1), repeat=len(r["inputs"])):
                vals = dict(zip(r["inputs"], st))
                a, b = lb.eval_function(fg[0], vals), lb.eval_function(r["function"], vals)
                if a != b:
                    probs.append(f"{where} pin {outp}: function {fg[0]!r} gives {a} at {state_name(vals)}, "
                                 f"the specification's function {r['function']!r} gives {b}")
                    break
    # the arc: timing_sense and table indices
    tg = lb.timing_of(cg, outp, inp)
    pg = lb.internal_power_of(cg, outp, inp)
    arc = f"{where} arc {inp}->{outp}"
    sense = [a.value for a in tg.items if isinstance(a, lb.Attr) and a.name == "timing_sense"]
    if sense != [r["sense"]]:
        probs.append(f"{arc}: timing_sense {' '.join(sense) or '(none)'}, the specification's function "
                     f"gives {r['sense']}")
    tabs = _tables(tg, sorted(TIME_KEYS), f"{Path(lib_path).name} {arc}")
    tabs.update(_tables(pg, ["rise_power", "fall_power"], f"{Path(lib_path).name} {arc} internal_power"))
    for k, t in tabs.items():
        if t.index_1 != L["slew_index_ns"] or t.index_2 != L["load_index_pf"]:
            probs.append(f"{arc} {k}: table indices {t.index_1} x {t.index_2} differ from the "
                         f"specification's {L['slew_index_ns']} x {L['load_index_pf']}")
    f = {k: t.at(i, j) for k, t in tabs.items()}
    # leakage: each `when` must select exactly one input state
    leak = []
    for g in cg.groups("leakage_power"):
        a = g.attrs()
        if "when" not in a or "value" not in a:
            raise GateError(f"{Path(lib_path).name} {cell}: leakage_power group without when/value")
        leak.append((a["when"], float(a["value"])))
    got = {}
    for w, val in leak:
        try:
            hit = [state_name(dict(zip(r["inputs"], st))) for st in product((0, 1), repeat=len(r["inputs"]))
                   if lb.eval_function(w, dict(zip(r["inputs"], st)))]
        except GateError as e:
            probs.append(f"{where} leakage_power when {w!r}: {e}")
            continue
        if len(hit) != 1:
            probs.append(f"{where} leakage_power when {w!r} selects states {hit}, not one input state")
            continue
        if hit[0] in got:
            probs.append(f"{where} leakage_power: two groups select state {hit[0]}")
            continue
        got[hit[0]] = val
    if sorted(got) != sorted(r["states"]):
        probs.append(f"{where} leakage_power when states {sorted(got)}, the specification's inputs give "
                     f"{sorted(r['states'])}")
    for st in r["states"]:
        if st in got:
            f[f"leakage:{st}"] = got[st]
    if "cell_leakage_power" not in cg.attrs():
        raise GateError(f"{Path(lib_path).name} {cell}: no cell_leakage_power")
    f["cell_leakage_power"] = float(cg.attr("cell_leakage_power"))
    return f, probs


def ok_figure(key, lib_v, bench_v, rel, abs_ns):
    d = abs(lib_v - bench_v)
    lim = rel * abs(bench_v)
    if key in TIME_KEYS:
        lim = max(lim, abs_ns)
    return d <= lim


def entry_name(key, r):
    """How a figure is named in a verdict: the arc or the state."""
    cell, corner = r["cell"], r["corner"]
    if key in ARC_KEYS:
        return f"{cell} {corner} arc {r['in']}->{r['out']} {key}"
    if key.startswith("leakage:"):
        return f"{cell} {corner} leakage_power when {key[len('leakage:'):]}"
    return f"{cell} {corner} {key}"


def judge_tie(lib_path, cell, r, corner_name, margin=None):
    """(problems, notes) of one tie cell at one corner against a Liberty
    file: its pins and their directions (the CDL's), the output's function
    against the specification's constant, no timing or internal_power group
    (a tie output has no arc), one leakage_power group without `when`, that
    group's value and cell_leakage_power against the bench (within
    resim_rel), and the bench's output level against the specification's
    function (within output_level_margin_v). A missing cell, output pin or
    cell_leakage_power cannot be judged (GateError naming the cell)."""
    s = spec()
    t = s["tolerance"]
    rel = t["resim_rel"]
    margin = t["output_level_margin_v"] if margin is None else margin
    r = dict(r, cell=cell, corner=corner_name)
    b = figures(r)
    where = f"{cell} {corner_name}"
    probs = []
    outp, v = r["out"], r["vdd"]
    want_v = r["level"] * v
    if abs(b["vout"] - want_v) > margin:
        probs.append(f"{where}: the bench output {outp} is {b['vout']:.3f} V, the specification's function "
                     f"{r['function']!r} says {want_v:g} V")
    lib = lb.parse(lib_path)
    cg = lb.cells(lib).get(cell)
    if cg is None:
        raise GateError(f"{Path(lib_path).name}: cell {cell} missing")
    pins = lb.pins(cg)
    probs += direction_problems(pins, r, where)
    if outp not in pins:
        raise GateError(f"{Path(lib_path).name} {cell}: pin {outp} missing")
    fg = [a.value for a in pins[outp].items if isinstance(a, lb.Attr) and a.name == "function"]
    if len(fg) != 1:
        probs.append(f"{where} pin {outp}: {len(fg)} function attributes, the specification gives {r['function']!r}")
    else:
        named = lb.function_pins(fg[0])
        if named:
            probs.append(f"{where} pin {outp}: function {fg[0]!r} names {named}, a tie cell has no input")
        else:
            got = lb.eval_function(fg[0], {})
            if got != r["level"]:
                probs.append(f"{where} pin {outp}: function {fg[0]!r} gives {got}, the specification's function "
                             f"{r['function']!r} gives {r['level']}")
    for n, g in pins.items():
        for kind in ("timing", "internal_power"):
            k = len(g.groups(kind))
            if k:
                probs.append(f"{where} pin {n}: {k} {kind} group{'s' if k != 1 else ''}, a tie cell has no arc")
    groups = cg.groups("leakage_power")
    f = {}
    if len(groups) != 1:
        probs.append(f"{where}: {len(groups)} leakage_power groups, a tie cell has one state (one group)")
    else:
        a = groups[0].attrs()
        if "when" in a:
            probs.append(f"{where} leakage_power: when {a['when']!r}, a tie cell has one state (no when)")
        if "value" not in a:
            raise GateError(f"{Path(lib_path).name} {cell}: leakage_power group without value")
        f["leakage"] = float(a["value"])
    if "cell_leakage_power" not in cg.attrs():
        raise GateError(f"{Path(lib_path).name} {cell}: no cell_leakage_power")
    f["cell_leakage_power"] = float(cg.attr("cell_leakage_power"))
    for k, name in (("leakage", f"{where} leakage_power"), ("cell_leakage_power", f"{where} cell_leakage_power")):
        if k in f and not ok_figure(k, f[k], b[k], rel, 0.0):
            probs.append(f"{name}: Liberty {f[k]:.6g}, bench {b[k]:.6g}")
    return probs, []


def judge_grid(lib_path, cell, r, corner_name, margin=None):
    """(problems, notes) of one cell's grid bench at one corner: every point
    of its delay and transition tables against the Liberty file
    (gridbench.judge), and the bench's own output levels against the
    specification (each kind's grid_levels)."""
    s = spec()
    t, L = s["tolerance"], s["liberty"]
    margin = t["output_level_margin_v"] if margin is None else margin
    mod = {"logic": sys.modules[__name__], "latch": latch, "flop": flop}.get(r.get("kind"))
    if mod is None:
        raise GateError(f"{cell} {corner_name}: no grid bench for a cell of kind {r.get('kind')!r}")
    r = dict(r, cell=cell, corner=corner_name)
    probs = mod.grid_levels(r, margin, L)
    probs += gridbench.judge(lib_path, cell, corner_name, mod.grid_figures(r), L, t["resim_rel"], t["resim_abs_ns"])
    return probs, []


def judge(lib_path, cell, r, corner_name, margin=None):
    """(problems, notes) of one cell at one corner against a Liberty file."""
    if r.get("bench") == "grid":
        return judge_grid(lib_path, cell, r, corner_name, margin)
    if r.get("bench") == PIN_CAP:
        return capbench.judge(lib_path, cell, r, corner_name, margin)
    if r.get("kind") == "latch":
        return latch.judge(lib_path, cell, r, corner_name, margin)
    if r.get("kind") == "flop":
        return flop.judge(lib_path, cell, r, corner_name, margin)
    if r.get("kind") == "tie":
        return judge_tie(lib_path, cell, r, corner_name, margin)
    s = spec()
    t = s["tolerance"]
    rel, abs_ns = t["resim_rel"], t["resim_abs_ns"]
    margin = t["output_level_margin_v"] if margin is None else margin
    r = dict(r, cell=cell, corner=corner_name)
    b = figures(r)
    lf, probs = liberty_figures(lib_path, cell, r, s["liberty"])
    notes = []
    # the layout against the specification's function: output level at each window end
    inp, v = r["in"], r["vdd"]
    at = "index_1[{}] x index_2[{}]".format(*r["point"])
    for key, level in (("vout_a", 1), ("vout_b", 0)):
        want = lb.eval_function(r["function"], {inp: level}) * v
        if abs(b[key] - want) > margin:
            probs.append(f"{cell} {corner_name}: with {inp}={level} the bench output is {b[key]:.3f} V, "
                         f"the specification's function {r['function']!r} says {want:g} V")
    keys = ARC_KEYS + [f"leakage:{st}" for st in r["states"]] + ["cell_leakage_power"]
    for k in keys:
        if k not in lf:
            continue  # a leakage state the file lacks: reported above
        if not ok_figure(k, lf[k], b[k], rel, abs_ns):
            probs.append(f"{entry_name(k, r)} at {at}: Liberty {lf[k]:.6g}, bench {b[k]:.6g}")
    blind = []
    states = [f"leakage:{st}" for st in r["states"]]
    for a, c in PAIRS + [tuple(states)]:
        if a in lf and c in lf and ok_figure(a, lf[c], b[a], rel, abs_ns) and ok_figure(c, lf[a], b[c], rel, abs_ns):
            blind.append(f"{a}/{c}")
    if blind:
        notes.append(f"{cell} {corner_name} at {at}: a swap of {', '.join(blind)} would pass (values equal within tolerance)")
    return probs, notes


SHOWN = 40   # problems a FAIL's detail lists (a grid table's differing points are one problem)


def check(lib_dir=None, pex_dir=None, corner_names=None, rundir=None, measured=None, cells=None):
    """(ok, detail) of the gate. measured: the result of measure() (default:
    run it). cells: judge only these cells (default: bench_cells()).
    Judging no bench, or missing a bench of a selected corner, cell and
    point (GRID and PIN_CAP included), cannot decide and raises GateError."""
    if measured is None:
        measured = measure(pex_dir, corner_names, rundir, cells=cells)
    s = spec()
    cs = ng.corners(characterised=True, names=corner_names)
    if not measured:
        asked = ", ".join(corner_names) if corner_names else "every corner"
        raise GateError(f"nothing judged: zero benches (corners asked: {asked}; characterised among them: "
                        f"{', '.join(c.name for c in cs) or 'none'})")
    sel = bench_cells(s) if cells is None else list(cells)
    unknown = [x for x in sel if x not in bench_cells(s)]
    if unknown or not sel:
        raise GateError(f"cells {unknown or sel} are not cells the gate re-simulates ({bench_cells(s)})")
    want = {(c.name, cell, pt) for c in cs for cell in sel for pt in points_of(c.name, cell, s)}
    missing = sorted(want - set(measured), key=str)
    if missing:
        raise GateError(f"no bench result for {len(missing)} of {len(want)} (corner, cell, point): {missing[:4]}")
    probs, notes, n = [], [], 0
    for (cn, cell, _), r in measured.items():
        if (corner_names is not None and cn not in corner_names) or cell not in sel:
            continue
        c = ng.corner(cn)
        lib_path = (Path(lib_dir) / Path(c.liberty).name) if lib_dir else ROOT / c.liberty
        p, nt = judge(lib_path, cell, r, cn)
        probs += [x for x in p if x not in probs]
        notes += nt
        n += 1
    if n == 0:
        raise GateError("nothing judged: zero benches")
    if probs:
        more = f"; and {len(probs) - SHOWN} more" if len(probs) > SHOWN else ""
        return False, f"{len(probs)} difference{'s' if len(probs) != 1 else ''}: " + "; ".join(probs[:SHOWN]) + more
    L = s["liberty"]
    pts = (f"every cell with timing arcs: every point of its cell_rise, cell_fall, rise_transition and "
           f"fall_transition tables ({len(L['slew_index_ns'])} x {len(L['load_index_pf'])}, the specification's "
           f"[liberty] grid); every input pin's rise_capacitance, fall_capacitance and capacitance against "
           f"the greatest of its edges over every state the cell can hold (each kind's states, the table's least "
           f"input transition and load); power and leakage at ")
    pts += ", ".join(f"{k} index_1[{i}] x index_2[{j}]" for k, v in POINTS.items() for (i, j) in v)
    if s["library"].get("tie_cells"):
        pts += f"; tie cells {', '.join(s['library']['tie_cells'])}: one steady-state bench"
    if s["library"].get("latch_cells"):
        pts += (f"; latch cells {', '.join(s['library']['latch_cells'])}: D->Q transparent and G rising->Q, "
                "leakage per state")
    if s["library"].get("flop_cells"):
        pts += (f"; flip-flop cells {', '.join(s['library']['flop_cells'])}: CLK rising->Q rise and fall, RESET_B "
                "falling->Q (clear), with their internal power; leakage per state")
    which = "" if cells is None else f" of cells {', '.join(sel)}"
    return True, f"{n} benches{which} (cell, corner, table point, grid or capacitance) agree with Liberty and the " \
        f"specification ({pts})" + (f"; note: {'; '.join(notes)}" if notes else "")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default=None)
    ap.add_argument("--pex", default=None)
    ap.add_argument("--corners", default=None)
    ap.add_argument("--cells", default=None)
    a = ap.parse_args()
    return check(a.lib, a.pex, a.corners.split(",") if a.corners else None,
                 cells=a.cells.split(",") if a.cells else None)


if __name__ == "__main__":
    main_wrapper("resim", main)
