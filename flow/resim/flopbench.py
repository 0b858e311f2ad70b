"""The separate benches of the D flip-flops (spec [library] flop_cells, pins
from [library.flops]): the delay arcs re-simulated for flow/resim/resim.py
and the two-simulation constraint check of flow/resim/constraints.py. It
shares no code with flow/char/ (the characteriser's flip-flop bench): its
stimuli, decks and measurements are its own; what it expects comes from the
specification, never from the Liberty file under test.

Expectations (expected()): the pins data, clock, reset_b and output of
[library.flops] (checked against the CDL's ports and directions); a
positive-edge flip-flop whose output takes the data at each rising clock
edge and is 0 while reset_b is 0. Hence the arcs:
  clock rising -> output, timing_type rising_edge: Q rises when D = 1 was
    set up (cell_rise, rise_transition) and falls when D = 0 was
    (cell_fall, fall_transition); the sense of the arc is non_unate (the
    same clock edge moves Q either way);
  reset_b falling -> output, timing_type clear, positive_unate: Q falls
    (cell_fall, fall_transition) from a stored 1;
and the ff group: clocked_on the clock, next_state the data, clear the
reset_b's active-low level, Q's function the group's first variable.

Delay bench (delay_deck, judged by judge()): one deck per flip-flop, corner
and table point, with three instances of the extracted tb_<cell>, each
started in reset (RESET_B = 0 at the operating point, which sets every
storage node) and released at RELEASE_NS:
  C: D = 1, CLK rises at TA (Q rises), CLK falls, D falls, CLK rises at TB
     (Q falls); CLK's edges have the table point's index_1 transition;
  R0, R1: D = 1 clocked in at PRIOR_NS (Q = 1), then CLK held low (R0) or
     high (R1) while RESET_B falls at TR with the table point's index_1
     transition (Q falls). The clear arc has no `when`: it must bound both
     clock levels, so each of its figures is judged against the greater of
     the two (greatest()).
Every figure is an ngspice .meas (TRIG/TARG at the specification's [liberty]
thresholds); the load is the point's index_2 on each Q.
Each instance has its own supply; the deck also integrates each supply's
charge over the windows of the edges under test, for the internal energy.

Grid bench (grid_deck, grid_figures, grid_levels; judged by
resim.judge_grid through flow/resim/gridbench.py): the delay bench's three
instances with their edges on common times (grid_stimuli(): R0 and R1 take
their 1 at C's first clock edge, RESET_B falls at C's second), at every
input transition of [liberty] slew_index_ns and every load of
load_index_pf, one deck per row and group of loads: every point of the
CLK->Q cell_rise, cell_fall, rise_transition and fall_transition tables
and of the clear arc's cell_fall and fall_transition (the greater of the
two clock levels, as above), and Q's levels as levels() checks them.

Leakage and internal power (power_figures, judged by judge_power; the
definitions the library header and the characteriser's docstring give;
the input pins' capacitances are judged by the capacitance bench,
flow/resim/capbench.py, in each of the twelve states below):
  leakage bench (flow/resim/flop_leak.sp, leak_deck; one deck per
    flip-flop and corner, run once per process by corner_runs): the
    twelve (CLK, D, RESET_B, Q) states of the specification's flip-flop
    (leak_states: every combination but RESET_B = 0 with Q = 1, since the
    reset forces Q to 0), one instance each with its own supply, the storage nodes of
    spec [flop.nodes.<cell>] given a .nodeset at the value the state fixes
    (stage_values), one operating point; leakage_power is VDD times the
    current drawn (a current below spec [tolerance] leakage_floor_a is 0,
    one back into VDD beyond it cannot be judged), cell_leakage_power the
    mean of the twelve. The Liberty's `when` texts are each evaluated on
    these states: each must select exactly one, and the two sets must be
    equal. Q and every storage node a state fixes must come out within
    output_level_margin_v of it (power_levels); an operating point that fell
    back to gmin or source stepping (which drops the .nodeset) cannot be
    judged.
  internal energy, from the delay bench's windows (full ramp +
    DELAY_SETTLE_NS from the edge's start): VDD times the supply charge
    over the window, less C_load VDD times Q's rise over the window when Q
    rises, less the static power of the window's final state (the leakage
    bench's operating point) times the window. CLK->Q rise_power: CLK
    rising with D = 1 (final state CLK = 1, D = 1, RESET_B = 1, Q = 1);
    fall_power: CLK rising with D = 0 (final CLK = 1, D = 0, RESET_B = 1,
    Q = 0); RESET_B->Q fall_power: the greater (greatest()) of RESET_B
    falling with CLK = 0 and with CLK = 1 (final states CLK, D = 1,
    RESET_B = 0, Q = 0), as the clear arc's timing figures.
Each figure within spec [tolerance] resim_rel of the bench's (no absolute
floor: resim_abs_ns is for times only).

Constraint bench (stimulus, deck, run_items, verdicts): each instance starts in
reset as above and is judged by the specification's criterion ([flop]
capture_settle_ns, capture_window_ns, [tolerance] output_level_margin_v):
Q lies within the margin of its target at every time step from
capture_settle_ns to capture_settle_ns + capture_window_ns after the
reference crossing (ngspice .meas MIN and MAX of Q over that window):
  setup_rising (D rise_constraint: D 0 -> 1, fall_constraint: D 1 -> 0;
    the old value clocked in at PRIOR_NS and the clock low again since):
    D's 50 % crossing x before CLK's rising 50 % crossing; pass: Q = new;
  hold_rising (the new value clocked in at PRIOR_NS, so that Q = new; the
    clock low again, D back to the old value): D's crossing to the new
    value x after CLK's rising crossing; pass: Q = old (the edge took the
    old value);
  recovery_rising (RESET_B rise_constraint; D = 1, reset from t = 0):
    RESET_B's rising crossing x before CLK's; window after the later of the
    two crossings; pass: Q = 1;
  removal_rising: RESET_B's rising crossing x after CLK's; window after the
    later crossing; pass: Q = 0;
  CLK min_pulse_width rise_constraint (a high pulse of 50 %-to-50 % width
    x; !v clocked in at PRIOR_NS, D = v while the clock is low): window
    after the pulse's falling crossing; pass: Q = v;
  CLK min_pulse_width fall_constraint (a low pulse of width x; !v clocked
    in at PRIOR_NS and the clock held high, D = v): window after the
    pulse's rising crossing; pass: Q = v;
  RESET_B min_pulse_width fall_constraint (a low pulse of width x; 1
    clocked in at PRIOR_NS; the clock then low, or held high): window
    after the pulse's rising crossing; pass: Q = 0.
The constrained pin's edges have the table's index_1 transition, CLK's (in
setup, hold, recovery, removal) its index_2 transition; a pulse's two ramps
the index_1 transition, meeting at a peak (or trough) short of the rail
when the width is below one full ramp. For a pulse width the two written
values v = 1 and v = 0 (the clock pulses) or the clock levels 0 and 1 (the
reset pulse) are each simulated: value + tol must pass for every one of them,
value - tol must fail for at least one (the written width is the greatest).
The instances of one table share a deck (largest time step TRAN_MAX_PS);
run_items keeps each instance's verdict for the process, keyed by netlist,
corner, criterion, value, transitions and variant, so that a damaged copy
of a Liberty file is simulated only where its values changed.
"""
import sys
import threading
from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "char"))
import cellinfo  # noqa: E402  (CDL ports only)
import liberty as lb  # noqa: E402  (Liberty reader only)
import ngspice as ng  # noqa: E402  (runner only)
import gridbench  # noqa: E402  (the grid benches' template, verdict and names)
from common import GateError, fill_template, spec  # noqa: E402

DELAY_BENCH = HERE / "flop.sp"
LEAK_BENCH = HERE / "flop_leak.sp"
# Newton iterations of the leakage operating point (ngspice's default 100);
# a fallback to gmin or source stepping drops the .nodeset and fails.
LEAK_ITL1 = 500
RELEASE_NS = 0.5     # RESET_B released (every instance but recovery and removal)
# The old value clocked in: CLK rises here (3.4 ns after RESET_B's release
# ends: apron_dice_dfrq_1's master takes D only once its NOR2 clock gate
# sees RESET_B high, which took up to 1.7 ns at slow on 2026-12-17; a
# first edge 1.4 ns after the release left its Q at 0) ...
PRIOR_NS = 4.0
PRIOR_LOW_NS = 6.0   # ... and falls here (when the bench wants the clock low)
SETTLE_BEFORE_NS = 1.0  # a moved input settles this long before the edge under test starts
T_EDGE_NS = 11.0     # the earliest reference crossing of a constraint instance
END_NS = 1.0         # simulated past the end of the last window
# The constraint decks' largest time step. On 2026-12-17 a bisection to 1 ps of
# apron_dice_dfrq_1's setup_rising fall_constraint (typical, 0.05 ns edges)
# and one to 8 ps of its hold_rising fall_constraint (slow, D 2 ns) found the
# same boundary within 1 ps with 10 ps and 40 ps steps, well inside spec
# [flop] constraint_tol_ns; 40 ps took 40 % of the time.
TRAN_MAX_PS = 40.0
DELAY_SETTLE_NS = 5.0   # delay bench: each window = full ramp + this
DELAY_TMAX_PS = 5.0
DELAY_MEAS = ["ck_dly_r", "ck_slw_r", "ck_vq_r", "ck_dly_f", "ck_slw_f", "ck_vq_f", "ck_vq_0",
              "r0_dly", "r0_slw", "r0_vq", "r0_vq_0", "r1_dly", "r1_slw", "r1_vq", "r1_vq_0"]
TIME_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# (constrained pin role, timing_type, table, related pin role) in the order judged
TABLES = [("data", "setup_rising", "rise_constraint", "clock"),
          ("data", "setup_rising", "fall_constraint", "clock"),
          ("data", "hold_rising", "rise_constraint", "clock"),
          ("data", "hold_rising", "fall_constraint", "clock"),
          ("reset_b", "recovery_rising", "rise_constraint", "clock"),
          ("reset_b", "removal_rising", "rise_constraint", "clock"),
          ("clock", "min_pulse_width", "rise_constraint", "clock"),
          ("clock", "min_pulse_width", "fall_constraint", "clock"),
          ("reset_b", "min_pulse_width", "fall_constraint", "reset_b")]


# ---- what the specification expects ------------------------------------------------

def expected(cell, s=None):
    """{"kind": "flop", "d", "ck", "rb", "q", "inputs", "outputs"} from spec
    [library.flops] and the CDL's ports and directions."""
    s = spec() if s is None else s
    e = s["library"].get("flops", {}).get(cell)
    if not e or sorted(e) != ["clock", "data", "output", "reset_b"]:
        raise GateError(f"{cell}: spec [library.flops] must give data, clock, reset_b and output, found {e!r}")
    sig = cellinfo.signal_ports(cell)
    want = {e["data"]: "input", e["clock"]: "input", e["reset_b"]: "input", e["output"]: "output"}
    if len(want) != 4 or dict(sig) != want:
        raise GateError(f"{cell}: CDL signal ports {sig}, the specification's flip-flop pins {want}")
    return {"kind": "flop", "d": e["data"], "ck": e["clock"], "rb": e["reset_b"], "q": e["output"],
            "inputs": [p for p, k in sig if k == "input"], "outputs": [p for p, k in sig if k == "output"]}


def role_pins(e):
    return {"data": e["d"], "clock": e["ck"], "reset_b": e["rb"], "output": e["q"]}


def criterion(s=None, table="flop"):
    """spec [flop] (or [latch] for the latches' check): the constraint
    criterion, tolerance and index."""
    s = spec() if s is None else s
    p = s.get(table)
    if not p:
        raise GateError(f"spec [{table}] missing")
    for k in ("capture_settle_ns", "capture_window_ns", "constraint_tol_ns", "constraint_slew_index_ns"):
        if k not in p:
            raise GateError(f"spec [{table}] {k} missing")
    return p


def greatest(values):
    """The greatest of the values (a figure that must bound every case)."""
    if not values:
        raise GateError("greatest of nothing")
    return max(values)


def full_ramp(slew, L):
    """A linear ramp's full length whose lower-to-upper threshold part lasts slew."""
    return slew / ((L["slew_upper_pct"] - L["slew_lower_pct"]) / 100.0)


def pwl(pts):
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if b < a - 1e-12:
            raise GateError(f"stimulus times go back: {pts}")
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def n6(x):
    return f"{x:.6g}"


# ---- the delay bench ----------------------------------------------------------------

def clock_times(slew, L, settle):
    """(r, rf, w, ta, tcf, tdf, tb) in ns, the times shared by the delay
    bench and the grid bench of the flip-flops: the full ramp r of
    transition slew, the full ramp rf of the table's least transition, the
    window w = r + settle, the clock's first rising edge ta, its falling
    edge tcf = ta + w, D's falling edge tdf (1 ns after that ramp), and the
    clock's second rising edge tb."""
    r = full_ramp(slew, L)
    rf = full_ramp(L["slew_index_ns"][0], L)
    w = r + settle
    ta = PRIOR_NS + 1.0
    tcf = ta + w
    tdf = tcf + r + 1.0
    tb = tdf + rf + SETTLE_BEFORE_NS
    return r, rf, w, ta, tcf, tdf, tb


def delay_stimuli(slew, v, L, settle):
    """(times, {instance: (CLK points, D points, RESET_B points)}) of the
    delay bench's three instances (flop.sp) with clock and reset transition
    slew (ns), supply v, each window lasting w = full ramp + settle:
    c: D = 1 from the start; CLK rises at ta (Q rises); CLK falls at ta + w,
       D falls 1 ns after its ramp; CLK rises at tb (Q falls);
    r0, r1: D = 1, CLK rises at PRIOR_NS (Q = 1); r0's clock falls at
       PRIOR_LOW_NS; RESET_B falls at tr, once Q has settled at 1 (at the
       greatest load, as a window after an edge).
    Every instance starts in reset and is released at RELEASE_NS; the
    edges that are not under test have the table's least transition."""
    r, rf, w, ta, tcf, tdf, tb = clock_times(slew, L, settle)
    tr = max(PRIOR_LOW_NS + rf + SETTLE_BEFORE_NS, PRIOR_NS + rf + settle + r)
    tstop = max(tb + w, tr + w) + END_NS
    ck_c = [(0, 0), (ta, 0), (ta + r, v), (tcf, v), (tcf + r, 0), (tb, 0), (tb + r, v), (tstop, v)]
    d_c = [(0, v), (tdf, v), (tdf + rf, 0), (tstop, 0)]
    rb_up = [(0, 0), (RELEASE_NS, 0), (RELEASE_NS + rf, v), (tstop, v)]
    ck_r0 = [(0, 0), (PRIOR_NS, 0), (PRIOR_NS + rf, v), (PRIOR_LOW_NS, v), (PRIOR_LOW_NS + rf, 0), (tstop, 0)]
    ck_r1 = [(0, 0), (PRIOR_NS, 0), (PRIOR_NS + rf, v), (tstop, v)]
    rb_r = [(0, 0), (RELEASE_NS, 0), (RELEASE_NS + rf, v), (tr, v), (tr + r, 0), (tstop, 0)]
    times = dict(r=r, rf=rf, w=w, ta=ta, tb=tb, tr=tr, tstop=tstop)
    return times, {"c": (ck_c, d_c, rb_up), "r0": (ck_r0, [(0, v)], rb_r), "r1": (ck_r1, [(0, v)], rb_r)}


def grid_stimuli(slew, v, L, settle):
    """(times, {instance: (CLK points, D points, RESET_B points)}) of the
    grid bench's three instances: the delay bench's (delay_stimuli()) with
    their edges on common times, so that the three share each stretch of
    small time steps. With the full ramp r of transition slew and each
    window w = r + settle:
    c:  D = 1 from the start; CLK rises at ta (Q rises); CLK falls at
        ta + w, D falls 1 ns after its ramp; CLK rises at tb (Q falls);
    r0: D = 1; CLK rises at ta (1 clocked in) and falls at ta + w; RESET_B
        falls at tb (Q falls, the clock low);
    r1: D = 1; CLK rises at ta and stays high; RESET_B falls at tb (Q
        falls, the clock high).
    Every instance starts in reset and is released at RELEASE_NS; the
    release and c's D edge have the table's least transition, every clock
    and reset edge the row's."""
    r, rf, w, ta, tcf, tdf, tb = clock_times(slew, L, settle)
    tstop = tb + w + END_NS
    rb_up = [(0, 0), (RELEASE_NS, 0), (RELEASE_NS + rf, v), (tstop, v)]
    ck_c = [(0, 0), (ta, 0), (ta + r, v), (tcf, v), (tcf + r, 0), (tb, 0), (tb + r, v), (tstop, v)]
    d_c = [(0, v), (tdf, v), (tdf + rf, 0), (tstop, 0)]
    ck_r0 = [(0, 0), (ta, 0), (ta + r, v), (tcf, v), (tcf + r, 0), (tstop, 0)]
    ck_r1 = [(0, 0), (ta, 0), (ta + r, v), (tstop, v)]
    rb_r = [(0, 0), (RELEASE_NS, 0), (RELEASE_NS + rf, v), (tb, v), (tb + r, 0), (tstop, 0)]
    times = dict(r=r, rf=rf, w=w, ta=ta, tb=tb, tr=tb, tstop=tstop)
    return times, {"c": (ck_c, d_c, rb_up), "r0": (ck_r0, [(0, v)], rb_r), "r1": (ck_r1, [(0, v)], rb_r)}


def delay_deck(cell, c, netlist, ports, e, slew, cl, L, s=None):
    """The delay deck (DELAY_BENCH filled in) of one flip-flop at corner c,
    clock and reset transition slew (ns), load cl (pF)."""
    v = c.vdd
    lo, hi, mid = L["slew_lower_pct"], L["slew_upper_pct"], L["delay_threshold_pct"]
    d, ck, rb, q = e["d"], e["ck"], e["rb"], e["q"]
    if set(ports) != {d, ck, rb, q, "VDD", "VSS"}:
        raise GateError(f"tb_{cell}: extracted ports {ports}, the bench connects {sorted([d, ck, rb, q, 'VDD', 'VSS'])}")
    t, stim = delay_stimuli(slew, v, L, DELAY_SETTLE_NS)
    r, w, ta, tb, tr, tstop = (t[k] for k in ("r", "w", "ta", "tb", "tr", "tstop"))
    inst = []
    for name, (ckp, dp, rbp) in stim.items():
        nodes = {d: f"d_{name}", ck: f"ck_{name}", rb: f"rb_{name}", q: f"q_{name}", "VDD": f"vdd_{name}", "VSS": "0"}
        dsrc = f"DC {v:g}" if len(dp) == 1 else pwl(dp)
        inst += [f"VSUP_{name} vdd_{name} 0 DC {v:g}", f"VCK_{name} ck_{name} 0 {pwl(ckp)}",
                 f"VD_{name} d_{name} 0 {dsrc}",
                 f"VRB_{name} rb_{name} 0 {pwl(rbp)}", f"CL_{name} q_{name} 0 {cl:g}p",
                 f"X_{name} " + " ".join(nodes[p] for p in ports) + f" tb_{cell}"]
    f = dict(CELL=cell, CORNER=c.name, MODEL=c.model, TEMP=f"{c.temp_c:g}", VDD=f"{v:g}", NETLIST=str(netlist),
             D_PIN=d, CK_PIN=ck, RB_PIN=rb, Q_PIN=q, SLEW=f"{slew:g}", CL=f"{cl:g}", RAMP=n6(r),
             SLEW_LO_PCT=f"{lo:g}", SLEW_HI_PCT=f"{hi:g}", INSTANCES="\n".join(inst),
             TA=n6(ta), TA_W=n6(ta + w), TB=n6(tb), TB_W=n6(tb + w), TR=n6(tr), TR_W=n6(tr + w),
             TSTOP=n6(tstop), TMAX=f"{DELAY_TMAX_PS:g}", VMID=n6(v * mid / 100.0), VLO=n6(v * lo / 100.0),
             VHI=n6(v * hi / 100.0))
    return fill_template(DELAY_BENCH, "flip-flop delay bench template", f)


GRID_MEAS = ["ck_vq_0", "ck_dly_r", "ck_slw_r", "ck_vq_r", "ck_dly_f", "ck_slw_f", "ck_vq_f", "r0_vq_0", "r0_dly",
             "r0_slw", "r0_vq", "r1_vq_0", "r1_dly", "r1_slw", "r1_vq"]
GRID_INSTANCES = 3   # instances of the grid deck per load


def grid_deck(cell, c, netlist, ports, e, row, L, loads=None):
    """The grid deck (flow/resim/grid.sp) of one flip-flop at corner c and
    table row `row`: the three instances of grid_stimuli() for each load
    of [liberty] load_index_pf (loads: these load indices only), the clock
    and reset edges under test with the row's transition; the delays,
    transitions and Q levels of the delay bench, by .meas, each name ending
    in _<load index>."""
    v = c.vdd
    lo, hi, mid = L["slew_lower_pct"], L["slew_upper_pct"], L["delay_threshold_pct"]
    d, ck, rb, q = e["d"], e["ck"], e["rb"], e["q"]
    if set(ports) != {d, ck, rb, q, "VDD", "VSS"}:
        raise GateError(f"tb_{cell}: extracted ports {ports}, the grid bench connects "
                        f"{sorted([d, ck, rb, q, 'VDD', 'VSS'])}")
    t, stim = grid_stimuli(L["slew_index_ns"][row], v, L, gridbench.SETTLE_NS)
    w, ta, tb, tr, tstop = (t[k] for k in ("w", "ta", "tb", "tr", "tstop"))
    inst = [f"VSUP vdd 0 DC {v:g}"]
    for name, (ckp, dp, rbp) in stim.items():
        inst += [f"VCK_{name} ck_{name} 0 {pwl(ckp)}", f"VD_{name} d_{name} 0 " + (f"DC {v:g}" if len(dp) == 1 else pwl(dp)),
                 f"VRB_{name} rb_{name} 0 {pwl(rbp)}"]
    vm, vl, vh = n6(v * mid / 100.0), n6(v * lo / 100.0), n6(v * hi / 100.0)
    meas = []
    for j in (range(len(L["load_index_pf"])) if loads is None else loads):
        cl = L["load_index_pf"][j]
        for name in stim:
            nodes = {d: f"d_{name}", ck: f"ck_{name}", rb: f"rb_{name}", q: f"q_{name}_{j}", "VDD": "vdd", "VSS": "0"}
            inst += [f"CL_{name}_{j} q_{name}_{j} 0 {cl:g}p",
                     f"X_{name}_{j} " + " ".join(nodes[x] for x in ports) + f" tb_{cell}"]
        qc, q0, q1 = f"v(q_c_{j})", f"v(q_r0_{j})", f"v(q_r1_{j})"
        meas += [f"* load index_2[{j}] = {cl:g} pF",
                 f".meas tran ck_vq_0_{j} FIND {qc} AT={n6(ta)}n",
                 f".meas tran ck_dly_r_{j} TRIG v(ck_c) VAL={vm} TD={n6(ta)}n RISE=1 TARG {qc} VAL={vm} TD={n6(ta)}n RISE=1",
                 f".meas tran ck_slw_r_{j} TRIG {qc} VAL={vl} TD={n6(ta)}n RISE=1 TARG {qc} VAL={vh} TD={n6(ta)}n RISE=1",
                 f".meas tran ck_vq_r_{j} FIND {qc} AT={n6(ta + w)}n",
                 f".meas tran ck_dly_f_{j} TRIG v(ck_c) VAL={vm} TD={n6(tb)}n RISE=1 TARG {qc} VAL={vm} TD={n6(tb)}n FALL=1",
                 f".meas tran ck_slw_f_{j} TRIG {qc} VAL={vh} TD={n6(tb)}n FALL=1 TARG {qc} VAL={vl} TD={n6(tb)}n FALL=1",
                 f".meas tran ck_vq_f_{j} FIND {qc} AT={n6(tb + w)}n"]
        for name, qn in (("r0", q0), ("r1", q1)):
            meas += [f".meas tran {name}_vq_0_{j} FIND {qn} AT={n6(tr)}n",
                     f".meas tran {name}_dly_{j} TRIG v(rb_{name}) VAL={vm} TD={n6(tr)}n FALL=1 TARG {qn} VAL={vm} "
                     f"TD={n6(tr)}n FALL=1",
                     f".meas tran {name}_slw_{j} TRIG {qn} VAL={vh} TD={n6(tr)}n FALL=1 TARG {qn} VAL={vl} "
                     f"TD={n6(tr)}n FALL=1",
                     f".meas tran {name}_vq_{j} FIND {qn} AT={n6(tr + w)}n"]
    desc = [f"Flip-flop {cell} (the specification's [library.flops]: data {d}, clock {ck}, reset {rb}, output {q}).",
            f"Every instance starts in reset ({rb} = 0 at the operating point), released at {n6(RELEASE_NS)} ns.",
            f"Instances X_c_j: {d} = 1; {ck} rises at {n6(ta)} ns ({q} rises); {ck} falls, {d} falls, {ck} rises at",
            f"{n6(tb)} ns ({q} falls). Instances X_r0_j, X_r1_j: 1 clocked in at {n6(ta)} ns, then {ck} low (r0)",
            f"or high (r1) while {rb} falls at {n6(tr)} ns ({q} falls). Each window lasts {n6(w)} ns from its",
            f"edge's start; load j on q_c_j, q_r0_j and q_r1_j."]
    return gridbench.fill(cell, c, netlist, row, L, desc, inst, meas, tstop, loads)


def grid_figures(r):
    """{(related pin, Q, table): {(i, j): ns}} of a flip-flop's grid bench,
    as figures() gives them at each point: CLK->Q rise and fall, and the
    clear arc's cell_fall and fall_transition the greater of the clock-low
    and clock-high instances."""
    out = {}
    for (i, j), m in gridbench.per_load(r["rows"], GRID_MEAS, f"{r['cell']} {r['corner']}").items():
        for k, val in figures(dict(r, m=m)).items():
            if k.startswith("clock"):
                continue
            arc, entry = k.split(":")
            rel, q = arc.split("->")
            out.setdefault((rel, q, entry), {})[(i, j)] = val
    return out


def grid_levels(r, margin, L):
    """Problems of the grid bench's own Q levels (levels()), each naming its
    table point."""
    probs = []
    for (i, j), m in sorted(gridbench.per_load(r["rows"], GRID_MEAS, f"{r['cell']} {r['corner']}").items()):
        probs += [f"{x} (grid bench at {gridbench.point_text(i, j, L)})" for x in levels(dict(r, m=m), margin)]
    return probs


def levels(r, margin):
    """Problems of the delay bench's own levels against the specification's
    flip-flop: Q 0 before each edge under test and after the reset, 1 after
    the clock edge with D = 1 and before the reset's edge."""
    m, v = r["m"], r["vdd"]
    where = f"{r['cell']} {r['corner']}"
    ck, d, rb, q = r["ck"], r["d"], r["rb"], r["q"]
    probs = []
    for key, want, what in (("ck_vq_0", 0.0, f"reset released, before the first {ck} edge"),
                            ("ck_vq_r", v, f"{ck} rising with {d} = 1"),
                            ("ck_vq_f", 0.0, f"{ck} rising with {d} = 0"),
                            ("r0_vq_0", v, f"1 clocked in, {ck} low, before {rb} falls"),
                            ("r0_vq", 0.0, f"{rb} falling with {ck} low"),
                            ("r1_vq_0", v, f"1 clocked in, {ck} high, before {rb} falls"),
                            ("r1_vq", 0.0, f"{rb} falling with {ck} high")):
        if abs(m[key] - want) > margin:
            probs.append(f"{where}: after {what} the bench's {q} is {m[key]:.3f} V, the specification's "
                         f"flip-flop gives {want:g} V")
    return probs


def figures(r):
    """Bench figures in ns keyed "<related>-><q>:<entry>"; the clear arc's
    the greater of the clock-low (r0) and clock-high (r1) instances, each
    figure on its own; and each instance's as "clock<level>:<entry>"."""
    m = r["m"]
    ck, rb, q = r["ck"], r["rb"], r["q"]
    f = {f"{ck}->{q}:cell_rise": m["ck_dly_r"] * 1e9, f"{ck}->{q}:rise_transition": m["ck_slw_r"] * 1e9,
         f"{ck}->{q}:cell_fall": m["ck_dly_f"] * 1e9, f"{ck}->{q}:fall_transition": m["ck_slw_f"] * 1e9}
    for entry, meas in (("cell_fall", "dly"), ("fall_transition", "slw")):
        f[f"{rb}->{q}:{entry}"] = greatest([m[f"r0_{meas}"] * 1e9, m[f"r1_{meas}"] * 1e9])
        for lvl in (0, 1):
            f[f"clock{lvl}:{entry}"] = m[f"r{lvl}_{meas}"] * 1e9
    return f


def direction_problems(pins, r, where):
    """The Liberty pins' directions against the bench's (the CDL's pins and
    the specification's function): inputs and outputs, nothing else."""
    dirs = {}
    for n, g in pins.items():
        d = [a.value for a in g.items if isinstance(a, lb.Attr) and a.name == "direction"]
        dirs[n] = d[0] if len(d) == 1 else None
    want = {p: "input" for p in r["inputs"]}
    want.update({p: "output" for p in r["outputs"]})
    if dirs != want:
        return [f"{where}: pins {dirs}, the CDL and the specification give {want}"]
    return []


def state_group(cg, kind, where, what):
    """(attributes or None, state variable or None, problems) of a cell's
    one `kind` group (latch, ff): a count other than one is a problem."""
    gs = cg.groups(kind)
    if len(gs) != 1:
        return None, None, [f"{where}: {len(gs)} {kind} groups, a {what} has one"]
    return gs[0].attrs(), (gs[0].args[0] if gs[0].args else None), []


def _cell_group(lib_path, cell):
    lib = lb.parse(lib_path)
    cg = lb.cells(lib).get(cell)
    if cg is None:
        raise GateError(f"{Path(lib_path).name}: cell {cell} missing")
    return cg


def form_problems(cg, r, where):
    """The flip-flop's Liberty form against the specification: pins and
    directions, one ff group (clocked_on, next_state, clear by truth
    table), Q's function the group's first variable."""
    d, ck, rb, q = r["d"], r["ck"], r["rb"], r["q"]
    pins = lb.pins(cg)
    probs = direction_problems(pins, r, where)
    a, var, p2 = state_group(cg, "ff", where, "flip-flop")
    probs += p2
    if a is not None:
        for k, pin in (("clocked_on", ck), ("next_state", d)):
            if a.get(k) != pin:
                probs.append(f"{where} ff group: {k} {a.get(k)!r}, the specification's flip-flop gives {pin!r}")
        cl = a.get("clear")
        if cl is None:
            probs.append(f"{where} ff group: no clear, the specification's flip-flop is cleared while {rb} = 0")
        else:
            try:
                got = [lb.eval_function(cl, {rb: b}) for b in (0, 1)]
            except GateError as ex:
                got = str(ex)
            if got != [1, 0]:
                probs.append(f"{where} ff group: clear {cl!r} is not the specification's !{rb} (active while "
                             f"{rb} = 0)")
    if q in pins:
        fn = [a.value for a in pins[q].items if isinstance(a, lb.Attr) and a.name == "function"]
        if var is not None and fn != [var]:
            probs.append(f"{where} pin {q}: function {fn}, the ff group's state variable is {var!r}")
    return probs


def liberty_figures(lib_path, cell, r, L):
    """(figures keyed as figures(), problems) of a flip-flop's delay arcs in
    a Liberty file at the bench's table point."""
    name = Path(lib_path).name
    cg = _cell_group(lib_path, cell)
    d, ck, rb, q = r["d"], r["ck"], r["rb"], r["q"]
    where = f"{cell} {r['corner']}"
    probs = form_problems(cg, r, where)
    pins = lb.pins(cg)
    if q not in pins:
        raise GateError(f"{name} {cell}: pin {q} missing")
    i, j = r["point"]
    f = {}
    for rel, ttype, sense, keys in ((ck, "rising_edge", "non_unate", TIME_KEYS),
                                    (rb, "clear", "positive_unate", ("cell_fall", "fall_transition"))):
        arc = f"{rel}->{q}"
        ts = [t for t in pins[q].groups("timing") if t.attrs().get("related_pin") == rel]
        if len(ts) != 1:
            raise GateError(f"{name} {cell} pin {q}: {len(ts)} timing groups related to {rel}, expected one")
        a = ts[0].attrs()
        if a.get("timing_type") != ttype:
            probs.append(f"{where} arc {arc}: timing_type {a.get('timing_type')}, the specification's flip-flop "
                         f"gives {ttype}")
        if a.get("timing_sense") != sense:
            probs.append(f"{where} arc {arc}: timing_sense {a.get('timing_sense')}, the specification's "
                         f"flip-flop gives {sense}")
        for k in keys:
            gs = ts[0].groups(k)
            if len(gs) != 1:
                raise GateError(f"{name} {cell} arc {arc}: {len(gs)} {k} tables")
            t = lb.table(gs[0])
            if t.index_1 != L["slew_index_ns"] or t.index_2 != L["load_index_pf"]:
                probs.append(f"{where} arc {arc} {k}: indices {t.index_1} x {t.index_2} differ from the "
                             f"specification's")
            f[f"{arc}:{k}"] = t.at(i, j)
        if ttype == "clear":
            for k in ("cell_rise", "rise_transition"):
                if ts[0].groups(k):
                    probs.append(f"{where} arc {arc}: a {k} table, the clear arc only makes {q} fall")
    return f, probs


def ok_figure(lib_v, bench_v, rel, abs_ns):
    return abs(lib_v - bench_v) <= max(rel * abs(bench_v), abs_ns)


def judge(lib_path, cell, r, corner_name, margin=None):
    """(problems, notes) of one flip-flop's delay arcs at one corner and point."""
    s = spec()
    t = s["tolerance"]
    rel, abs_ns = t["resim_rel"], t["resim_abs_ns"]
    margin = t["output_level_margin_v"] if margin is None else margin
    r = dict(r, cell=cell, corner=corner_name)
    b = figures(r)
    probs = levels(r, margin)
    lf, p2 = liberty_figures(lib_path, cell, r, s["liberty"])
    probs += p2
    pp, pnotes = judge_power(lib_path, cell, r, corner_name, rel, margin)
    probs += pp
    at = "index_1[{}] x index_2[{}]".format(*r["point"])
    for k, bv in b.items():
        if k.startswith("clock"):
            continue
        if not ok_figure(lf[k], bv, rel, abs_ns):
            arc, entry = k.split(":")
            probs.append(f"{cell} {corner_name} arc {arc} {entry} at {at}: Liberty {lf[k]:.6g}, bench {bv:.6g}")
    notes = []
    arc = f"{r['ck']}->{r['q']}"
    for a, c in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ka, kc = f"{arc}:{a}", f"{arc}:{c}"
        if ok_figure(lf[kc], b[ka], rel, abs_ns) and ok_figure(lf[ka], b[kc], rel, abs_ns):
            notes.append(f"{cell} {corner_name} at {at}: a swap of arc {arc} {a}/{c} would pass")
    arc = f"{r['rb']}->{r['q']}"
    for entry in ("cell_fall", "fall_transition"):
        lo_v = min(b[f"clock0:{entry}"], b[f"clock1:{entry}"])
        if ok_figure(lf[f"{arc}:{entry}"], lo_v, rel, abs_ns) and ok_figure(lo_v, b[f"{arc}:{entry}"], rel, abs_ns):
            notes.append(f"{cell} {corner_name} at {at}: arc {arc} {entry}: the lesser clock level's figure would "
                         "pass (the two levels agree within tolerance)")
    return probs, notes + pnotes


# ---- leakage and internal power ------------------------------------------------------

def leak_states(e):
    """The (clock, data, reset_b, output) states the specification's
    flip-flop can hold, each {pin: 0/1} in that order: every combination
    but reset_b = 0 with output = 1 (reset_b = 0 forces the output to 0)."""
    out = []
    for ckv, dv, rbv, qv in product((0, 1), repeat=4):
        if rbv == 0 and qv == 1:
            continue
        out.append({e["ck"]: ckv, e["d"]: dv, e["rb"]: rbv, e["q"]: qv})
    return out


def state_name(st):
    """A state {pin: 0/1} as a Liberty `when` text: pins joined by '&', '!' before a 0."""
    return "&".join(p if b else f"!{p}" for p, b in st.items())


def stage_nets(cell, netlist, s=None):
    """[(net in the extracted netlist, stage, inverted)] of the storage nodes
    of spec [flop.nodes.<cell>]: stage "master" or "slave", inverted for a
    node that holds the stage's complement. Each node must name one net."""
    import pex
    s = spec() if s is None else s
    nodes = s.get("flop", {}).get("nodes", {}).get(cell)
    if not nodes:
        raise GateError(f"{cell}: spec [flop.nodes.{cell}] names no storage node")
    found = pex.storage_node_names(netlist, cell, list(nodes))
    out = []
    for n, role in nodes.items():
        stage = role.lstrip("!")
        if stage not in ("master", "slave"):
            raise GateError(f"{cell}: spec [flop.nodes.{cell}] {n} = {role!r}, not master, !master, slave or !slave")
        if len(found[n]) != 1:
            raise GateError(f"{cell}: storage node {n} names {len(found[n])} nets in {Path(netlist).name}")
        out.append((found[n][0], stage, role.startswith("!")))
    return out


def master_reset(cell, s=None):
    """True if spec [flop] master_reset_cells names the cell: its reset
    forces the master to 0 whatever the clock (apron_dice_dfrq_1: the
    master's pass transistors are off while reset is held)."""
    s = spec() if s is None else s
    return cell in s.get("flop", {}).get("master_reset_cells", [])


def stage_values(st, e, cell):
    """{stage: value} a state fixes: with reset_b = 1 the slave holds Q and
    the master D while the clock is 0, Q while it is 1; with reset_b = 0
    the slave holds 0, and the master 0 in a cell of spec [flop]
    master_reset_cells (master_reset()), else it is not fixed."""
    if st[e["rb"]] == 0:
        return {"slave": 0, "master": 0} if master_reset(cell) else {"slave": 0}
    return {"slave": st[e["q"]], "master": st[e["d"]] if st[e["ck"]] == 0 else st[e["q"]]}


def leak_deck(cell, c, netlist, ports, e, nets, states):
    """The leakage deck (LEAK_BENCH): one instance per state, each with its
    own supply; .nodeset of the storage nodes the state fixes."""
    d, ck, rb, q = e["d"], e["ck"], e["rb"], e["q"]
    if set(ports) != {d, ck, rb, q, "VDD", "VSS"}:
        raise GateError(f"tb_{cell}: extracted ports {ports}, the bench connects "
                        f"{sorted([d, ck, rb, q, 'VDD', 'VSS'])}")
    v = c.vdd
    inst, prints = [], []
    for k, st in enumerate(states):
        nodes = {d: f"d{k}", ck: f"ck{k}", rb: f"rb{k}", q: f"q{k}", "VDD": f"vdd{k}", "VSS": "0"}
        inst += [f"VSUP{k} vdd{k} 0 DC {v:g}", f"VCK{k} ck{k} 0 DC {st[ck] * v:g}",
                 f"VD{k} d{k} 0 DC {st[d] * v:g}", f"VRB{k} rb{k} 0 DC {st[rb] * v:g}",
                 f"XF{k} " + " ".join(nodes[p] for p in ports) + f" tb_{cell}"]
        sv = stage_values(st, e, cell)
        ns = [f"v(XF{k}.{n})={(sv[stage] ^ inv) * v:g}" for n, stage, inv in nets if stage in sv]
        if ns:
            inst.append(".nodeset " + " ".join(ns))
        prints += [f"let leak{k} = -i(VSUP{k})", f"let lvq{k} = v(q{k})", f"print leak{k} lvq{k}"]
        for m, (n, stage, inv) in enumerate(nets):
            prints += [f"let lvn{k}_{m} = v(XF{k}.{n})", f"print lvn{k}_{m}"]
    f = dict(CELL=cell, CORNER=c.name, MODEL=c.model, TEMP=f"{c.temp_c:g}", VDD=f"{v:g}", NETLIST=str(netlist),
             D_PIN=d, CK_PIN=ck, RB_PIN=rb, Q_PIN=q, ITL1=str(LEAK_ITL1), INSTANCES="\n".join(inst),
             PRINTS="\n".join(prints))
    return fill_template(LEAK_BENCH, "flip-flop leakage template", f)


_corner_runs = {}
_corner_lock = threading.Lock()


def corner_runs(cell, c, netlist, ports, e, L, rdir):
    """{meas: value} of the leakage deck of one flip-flop at corner c (it
    does not depend on the delay bench's table point), run once per process
    for the same netlist (path, time and size), corner and table indices;
    the points of a corner share it."""
    st = Path(netlist).stat()
    key = (cell, str(netlist), st.st_mtime_ns, st.st_size, c.name, c.model, c.vdd, c.temp_c,
           tuple(L["slew_index_ns"]), tuple(L["load_index_pf"]), L["slew_lower_pct"], L["slew_upper_pct"])
    with _corner_lock:
        lock = _corner_runs.setdefault(key, {"lock": threading.Lock()})["lock"]
    with lock:
        got = _corner_runs[key]
        if "m" in got:
            return dict(got["m"])
        nets = stage_nets(cell, netlist)
        states = leak_states(e)
        lk = ng.simulate(leak_deck(cell, c, netlist, ports, e, nets, states), Path(rdir), name="leak", raw=False)
        bad = [x.strip() for x in lk.log.splitlines() if "stepping" in x.lower()]
        if bad:
            raise GateError(f"{cell} {c.name}: the leakage operating point fell back to {bad[0]!r} in {rdir}, "
                            "which drops the .nodeset of the storage nodes")
        want = [f"{x}{k}" for k in range(len(states)) for x in ("leak", "lvq")] + \
            [f"lvn{k}_{m}" for k in range(len(states)) for m in range(len(nets))]
        miss = [k for k in want if k not in lk.meas]
        if miss:
            raise GateError(f"{cell} {c.name}: ngspice printed no result for {miss[:4]} in {rdir}")
        m = {k: lk.meas[k] for k in want}
        m["leak_nets"] = [(n, stage, inv) for n, stage, inv in nets]
        got["m"] = m
        return dict(m)


def power_figures(r, floor):
    """Bench figures of leakage (pW) and internal energy (pJ), in Liberty
    units: "leakage:<state>", "cell_leakage_power" (the mean of the
    states), "<related>-><q>:<power>"
    (the clear arc's fall_power the greater of the clock levels) and each
    clock level's as "pclock<level>:fall_power". A measurement the figures
    need that is missing cannot be judged."""
    m, v = r["m"], r["vdd"]
    d, ck, rb, q = r["d"], r["ck"], r["rb"], r["q"]
    where = f"{r.get('cell', '')} {r.get('corner', '')}".strip()
    states = leak_states(r)
    need = ["ck_qs_r", "ck_qs_f", "ck_vq_0", "ck_vq_r", "ck_vq_fb", "ck_vq_f", "r0_qs", "r1_qs"] + \
        [f"leak{k}" for k in range(len(states))]
    miss = [k for k in need if k not in m]
    if miss or "slew" not in r or "cl" not in r:
        raise GateError(f"{where}: the flip-flop bench has no result for {miss or ['slew', 'cl']}")
    f = {}
    watts = {}
    for k, st in enumerate(states):
        i = m[f"leak{k}"]
        if abs(i) < floor:
            i = 0.0
        elif i < 0:
            raise GateError(f"{where}: state {state_name(st)}: the bench's supply current {-i:.3g} A flows back "
                            f"into VDD, beyond the leakage floor {floor:g} A")
        watts[state_name(st)] = i * v
        f[f"leakage:{state_name(st)}"] = i * v * 1e12
    f["cell_leakage_power"] = sum(watts.values()) / len(watts) * 1e12

    def p_static(ckv, dv, rbv, qv):
        return watts[state_name({ck: ckv, d: dv, rb: rbv, q: qv})]
    w = (full_ramp(r["slew"], spec()["liberty"]) + DELAY_SETTLE_NS) * 1e-9
    cl = r["cl"] * 1e-12
    # CLK rising, Q rising (final state CLK = 1, D = 1, RESET_B = 1, Q = 1): the load's charge off
    e_r = -v * m["ck_qs_r"] - cl * v * (m["ck_vq_r"] - m["ck_vq_0"]) - p_static(1, 1, 1, 1) * w
    # CLK rising, Q falling (final state CLK = 1, D = 0, RESET_B = 1, Q = 0)
    e_f = -v * m["ck_qs_f"] - p_static(1, 0, 1, 0) * w
    f[f"{ck}->{q}:rise_power"] = e_r * 1e12
    f[f"{ck}->{q}:fall_power"] = e_f * 1e12
    # RESET_B falling, Q falling, CLK = 0 (r0) and CLK = 1 (r1); final states RESET_B = 0, D = 1, Q = 0
    for lvl in (0, 1):
        f[f"pclock{lvl}:fall_power"] = (-v * m[f"r{lvl}_qs"] - p_static(lvl, 1, 0, 0) * w) * 1e12
    f[f"{rb}->{q}:fall_power"] = greatest([f["pclock0:fall_power"], f["pclock1:fall_power"]])
    return f


def power_levels(r, margin):
    """Problems of the leakage bench's own levels against the
    specification's flip-flop: Q and every storage node a leakage state
    fixes at its operating point."""
    m, v = r["m"], r["vdd"]
    where = f"{r['cell']} {r['corner']}"
    q = r["q"]
    probs = []
    nets = m.get("leak_nets", [])
    for k, st in enumerate(leak_states(r)):
        if abs(m[f"lvq{k}"] - st[q] * v) > margin:
            probs.append(f"{where}: leakage state {state_name(st)}: the operating point's {q} is "
                         f"{m[f'lvq{k}']:.3f} V")
        sv = stage_values(st, r, r["cell"])
        for j, (n, stage, inv) in enumerate(nets):
            if stage in sv and abs(m[f"lvn{k}_{j}"] - (sv[stage] ^ inv) * v) > margin:
                probs.append(f"{where}: leakage state {state_name(st)}: storage node {n} ({'!' if inv else ''}"
                             f"{stage}) is {m[f'lvn{k}_{j}']:.3f} V, the state fixes {(sv[stage] ^ inv) * v:g} V")
    return probs


def _num(g, name, where):
    vals = [a.value for a in g.items if isinstance(a, lb.Attr) and a.name == name]
    if len(vals) != 1:
        raise GateError(f"{where}: {len(vals)} '{name}' attributes, expected one")
    try:
        return float(vals[0])
    except (TypeError, ValueError):
        raise GateError(f"{where}: '{name}' is not a number: {vals[0]!r}")


def liberty_power_figures(lib_path, cell, r, L):
    """(figures keyed as power_figures(), problems) of a flip-flop in a
    Liberty file: the leakage_power of each `when` (each must select one
    state of leak_states(); the sets are
    compared), cell_leakage_power, and Q's internal_power related to the
    clock (rise_power, fall_power) and to reset_b (fall_power) at the
    bench's table point. A missing or unreadable entry cannot be judged
    (GateError naming cell, pin or state, and entry)."""
    name = Path(lib_path).name
    cg = _cell_group(lib_path, cell)
    ck, rb, q = r["ck"], r["rb"], r["q"]
    where = f"{cell} {r['corner']}"
    pins = lb.pins(cg)
    f, probs = {}, []
    states = leak_states(r)
    got = {}
    for g in cg.groups("leakage_power"):
        a = g.attrs()
        if "when" not in a:
            raise GateError(f"{name} {cell}: a leakage_power group without when")
        wh = a["when"]
        val = _num(g, "value", f"{name} {cell} leakage_power when {wh!r}")
        try:
            hit = [state_name(st) for st in states if lb.eval_function(wh, st)]
        except GateError as ex:
            probs.append(f"{where} leakage_power when {wh!r}: {ex}")
            continue
        if len(hit) != 1:
            probs.append(f"{where} leakage_power when {wh!r} selects states {hit}, not one state")
            continue
        if hit[0] in got:
            probs.append(f"{where} leakage_power: two groups select state {hit[0]}")
            continue
        got[hit[0]] = val
    names = [state_name(st) for st in states]
    if sorted(got) != sorted(names):
        probs.append(f"{where} leakage_power when states {sorted(got)}, the specification's flip-flop gives "
                     f"{sorted(names)}")
    for k, val in got.items():
        f[f"leakage:{k}"] = val
    f["cell_leakage_power"] = _num(cg, "cell_leakage_power", f"{name} {cell}")
    if q not in pins:
        raise GateError(f"{name} {cell}: pin {q} missing")
    i, j = r["point"]
    for rel, keys in ((ck, ("rise_power", "fall_power")), (rb, ("fall_power",))):
        arc = f"{rel}->{q}"
        gs = [g for g in pins[q].groups("internal_power") if g.attrs().get("related_pin") == rel]
        if len(gs) != 1:
            raise GateError(f"{name} {cell} pin {q}: {len(gs)} internal_power groups related to {rel}, expected one")
        for k in keys:
            ts = gs[0].groups(k)
            if len(ts) != 1:
                raise GateError(f"{name} {cell} internal_power {arc}: {len(ts)} {k} tables")
            try:
                t = lb.table(ts[0])
                val = t.at(i, j)
            except (GateError, ValueError, IndexError) as ex:
                raise GateError(f"{name} {cell} internal_power {arc} {k}: {ex}")
            if t.index_1 != L["slew_index_ns"] or t.index_2 != L["load_index_pf"]:
                probs.append(f"{where} internal_power {arc} {k}: indices {t.index_1} x {t.index_2} differ from the "
                             "specification's")
            f[f"{arc}:{k}"] = val
        if rel == rb and gs[0].groups("rise_power"):
            probs.append(f"{where} internal_power {arc}: a rise_power table, the clear arc only makes {q} fall")
    return f, probs


def figure_name(key, arc_word="internal_power"):
    """How a capacitance, leakage or power figure of the benches is named in
    a verdict: "pin <p> <entry>", "leakage_power when <state>", "<arc_word>
    <arc> <entry>" (the flip-flops' "internal_power", the latches' "arc"),
    or the key itself (cell_leakage_power)."""
    if key.startswith("pin:"):
        _, p, k = key.split(":")
        return f"pin {p} {k}"
    if key.startswith("leakage:"):
        return f"leakage_power when {key[len('leakage:'):]}"
    if ":" in key:
        arc, k = key.split(":")
        return f"{arc_word} {arc} {k}"
    return key


def judge_power(lib_path, cell, r, corner_name, rel, margin):
    """(problems, notes) of one flip-flop's leakage and internal power at
    one corner and point; each figure within rel of the bench's."""
    floor = float(spec()["tolerance"]["leakage_floor_a"])
    r = dict(r, cell=cell, corner=corner_name)
    b = power_figures(r, floor)
    probs = power_levels(r, margin)
    lf, p2 = liberty_power_figures(lib_path, cell, r, spec()["liberty"])
    probs += p2
    at = "index_1[{}] x index_2[{}]".format(*r["point"])
    for k, bv in b.items():
        if k.startswith("pclock") or k not in lf:
            continue   # a clock level's own figure; a missing state: reported above
        if not ok_figure(lf[k], bv, rel, 0.0):
            where = f" at {at}" if "->" in k else ""   # an internal_power table: its point
            probs.append(f"{cell} {corner_name} {figure_name(k)}{where}: Liberty {lf[k]:.6g}, bench {bv:.6g}")
    notes = []
    arc = f"{r['ck']}->{r['q']}"
    if ok_figure(lf[f"{arc}:fall_power"], b[f"{arc}:rise_power"], rel, 0.0) and \
            ok_figure(lf[f"{arc}:rise_power"], b[f"{arc}:fall_power"], rel, 0.0):
        notes.append(f"{cell} {corner_name} at {at}: a swap of internal_power {arc} rise_power/fall_power would pass")
    return probs, notes


# ---- the constraint bench ------------------------------------------------------------

def read_tables(lib_path, cell, e, s=None):
    """{(pin role, timing_type, table): (values {point: ns}, index_1,
    index_2 or None)} of one flip-flop in a Liberty file: point (i, j) for a
    2-D table, (i,) for a pulse width. A missing group or table, or a table
    of the wrong size, cannot be judged (GateError naming cell, pin and
    table)."""
    name = Path(lib_path).name
    cg = _cell_group(lib_path, cell)
    pins = lb.pins(cg)
    rp = role_pins(e)
    out = {}
    for role, ttype, tname, rrole in TABLES:
        pin, rel = rp[role], rp[rrole]
        if pin not in pins:
            raise GateError(f"{name} {cell}: pin {pin} missing")
        ts = [t for t in pins[pin].groups("timing") if t.attrs().get("timing_type") == ttype
              and t.attrs().get("related_pin") == rel]
        if len(ts) != 1:
            raise GateError(f"{name} {cell} pin {pin}: {len(ts)} {ttype} timing groups related to {rel}, "
                            "expected one")
        tg = ts[0].groups(tname)
        if len(tg) != 1:
            raise GateError(f"{name} {cell} pin {pin} {ttype}: {len(tg)} {tname} tables")
        grp = tg[0]
        i1, i2, vals = grp.complexes("index_1"), grp.complexes("index_2"), grp.complexes("values")
        if len(i1) != 1 or len(vals) != 1:
            raise GateError(f"{name} {cell} pin {pin} {ttype} {tname}: no index_1 or values")
        try:
            idx1 = lb.numbers(",".join(i1[0].args))
            rows = [lb.numbers(x) for x in vals[0].args]
            idx2 = lb.numbers(",".join(i2[0].args)) if i2 else None
        except (GateError, ValueError) as ex:
            raise GateError(f"{name} {cell} pin {pin} {ttype} {tname}: {ex}")
        if ttype == "min_pulse_width":
            if i2 or len(rows) != 1 or len(rows[0]) != len(idx1):
                raise GateError(f"{name} {cell} pin {pin} {ttype} {tname}: values are not 1 x {len(idx1)}")
            out[(role, ttype, tname)] = ({(k,): rows[0][k] for k in range(len(idx1))}, idx1, None)
        else:
            if idx2 is None:
                raise GateError(f"{name} {cell} pin {pin} {ttype} {tname}: no index_2")
            if len(rows) != len(idx1) or any(len(x) != len(idx2) for x in rows):
                raise GateError(f"{name} {cell} pin {pin} {ttype} {tname}: values are not {len(idx1)} x {len(idx2)}")
            out[(role, ttype, tname)] = ({(a, b): rows[a][b] for a in range(len(idx1)) for b in range(len(idx2))},
                                         idx1, idx2)
    return out


def _pulse(base, t0, x, r, v, high):
    """Points of a pulse away from `base` (0 or v) whose first 50 % crossing
    is at t0 and second at t0 + x, full ramps r; below one ramp the ramps
    meet at a peak (trough) short of the rail; a width at or below -r is
    no pulse at all."""
    far = v if high else 0.0
    if x >= r:
        return [(t0 - r / 2, base), (t0 + r / 2, far), (t0 + x - r / 2, far), (t0 + x + r / 2, base)]
    if x > -r:
        k = 0.5 + x / (2 * r)
        peak = base + (far - base) * k
        return [(t0 - r / 2, base), (t0 + x / 2, peak), (t0 + x + r / 2, base)]
    return [(t0 - r / 2, base)]


def stimulus(key, x, s1, s2, v, L, p, var):
    """(CLK points, D points, RESET_B points, Q target 0/1 on a pass, window
    start ns) of one constraint instance: key (pin role, timing_type,
    table), constraint value x (ns), index_1 transition s1, index_2
    transition s2 (ns), var: the written value v (clock pulses) or the
    clock level (reset pulse)."""
    role, ttype, tname = key
    settle = p["capture_settle_ns"]
    rf = full_ramp(L["slew_index_ns"][0], L)
    r1 = full_ramp(s1, L)
    rel_up = [(0, 0.0), (RELEASE_NS, 0.0), (RELEASE_NS + rf, v)]
    low_from = PRIOR_LOW_NS + rf + SETTLE_BEFORE_NS   # the clock low again, the master open
    if role == "data":
        r2 = full_ramp(s2, L)
        up = tname == "rise_constraint"
        old, new = (0, 1) if up else (1, 0)
        before = ttype == "setup_rising"
        ck = [(0, 0.0), (PRIOR_NS, 0.0), (PRIOR_NS + rf, v), (PRIOR_LOW_NS, v), (PRIOR_LOW_NS + rf, 0.0)]
        if before:
            # Q = old (clocked in); D moves to new x before the edge
            start = low_from
            dp = [(0, old * v)]
        else:
            # Q = new (clocked in); D back to old while the clock is low; D moves to new x after the edge
            start = low_from + rf + SETTLE_BEFORE_NS
            dp = [(0, new * v), (low_from, new * v), (low_from + rf, old * v)]
        # D's ramp and CLK's start after `start`
        te = max(T_EDGE_NS, start + r1 / 2 + (x if before else -x), start + r2 / 2)
        td = te - x if before else te + x
        ck += [(te - r2 / 2, 0.0), (te + r2 / 2, v)]
        dp += [(td - r1 / 2, old * v), (td + r1 / 2, new * v)]
        return ck, dp, rel_up, (new if before else old), te + settle
    if ttype in ("recovery_rising", "removal_rising"):
        r2 = full_ramp(s2, L)
        before = ttype == "recovery_rising"
        te = max(T_EDGE_NS, PRIOR_NS + r1 / 2 + (x if before else -x), PRIOR_NS + r2 / 2)
        tr = te - x if before else te + x
        ck = [(0, 0.0), (te - r2 / 2, 0.0), (te + r2 / 2, v)]
        rb = [(0, 0.0), (tr - r1 / 2, 0.0), (tr + r1 / 2, v)]
        return ck, [(0, v)], rb, (1 if before else 0), max(te, tr) + settle
    if role == "clock":
        high = tname == "rise_constraint"
        dv = var
        if high:
            # !v clocked in, the clock low again; D moves to v while it is low
            tdm = low_from
            te = max(T_EDGE_NS, tdm + rf + SETTLE_BEFORE_NS + r1 / 2)
            ck = [(0, 0.0), (PRIOR_NS, 0.0), (PRIOR_NS + rf, v), (PRIOR_LOW_NS, v), (PRIOR_LOW_NS + rf, 0.0)] \
                + _pulse(0.0, te, x, r1, v, True)
        else:
            # !v clocked in, the clock held high; D moves to v; a low pulse
            tdm = PRIOR_NS + rf + SETTLE_BEFORE_NS
            te = max(T_EDGE_NS, tdm + rf + SETTLE_BEFORE_NS + r1 / 2)
            ck = [(0, 0.0), (PRIOR_NS, 0.0), (PRIOR_NS + rf, v)] + _pulse(v, te, x, r1, v, False)
        dp = [(0, (1 - dv) * v), (tdm, (1 - dv) * v), (tdm + rf, dv * v)]
        return ck, dp, rel_up, dv, te + x + settle
    if role == "reset_b":
        level = var
        te = max(T_EDGE_NS, low_from + r1 / 2)
        ck = [(0, 0.0), (PRIOR_NS, 0.0), (PRIOR_NS + rf, v)]
        if level == 0:
            ck += [(PRIOR_LOW_NS, v), (PRIOR_LOW_NS + rf, 0.0)]
        rb = rel_up + _pulse(v, te, x, r1, v, False)
        return ck, [(0, v)], rb, 0, te + x + settle
    raise GateError(f"no flip-flop stimulus for {key}")


def variants(key, p):
    """The simulations of one point and side: the written values of a clock
    pulse, the specification's clock levels of a reset pulse, else one."""
    role, ttype, tname = key
    if ttype != "min_pulse_width":
        return [None]
    return [1, 0]


def deck(cell, c, netlist, ports, e, items, L, p):
    """One deck with an instance per item (key, x, s1, s2, var); .meas MIN
    and MAX of each Q over its window. Every instance starts in reset
    (RESET_B = 0 at the operating point). Returns (text, [target])."""
    d, ck, rb, q = e["d"], e["ck"], e["rb"], e["q"]
    v = c.vdd
    lines = [ng.header(c, f"APRON flip-flop constraint check {cell}"), f".include {netlist}",
             f"VSUP vdd 0 DC {v:g}"]
    meas, targets, tend = [], [], 0.0
    for k, (key, x, s1, s2, var) in enumerate(items):
        ckp, dp, rbp, want, w0 = stimulus(key, x, s1, s2, v, L, p, var)
        w1 = w0 + p["capture_window_ns"]
        tend = max(tend, w1)
        nodes = {d: f"d{k}", ck: f"ck{k}", rb: f"rb{k}", q: f"q{k}", "VDD": "vdd", "VSS": "0"}
        missing = [x_ for x_ in ports if x_ not in nodes]
        if missing or set(nodes) - set(ports):
            raise GateError(f"tb_{cell}: extracted ports {ports}, the bench connects {sorted(nodes)}")
        lines += [f"VCK{k} ck{k} 0 {pwl(ckp)}", f"VD{k} d{k} 0 " + (f"DC {dp[0][1]:g}" if len(dp) == 1 else pwl(dp)),
                  f"VRB{k} rb{k} 0 {pwl(rbp)}",
                  f"X{k} " + " ".join(nodes[x_] for x_ in ports) + f" tb_{cell}"]
        meas += [f".meas tran qmin{k} MIN v(q{k}) FROM={w0:.6g}n TO={w1:.6g}n",
                 f".meas tran qmax{k} MAX v(q{k}) FROM={w0:.6g}n TO={w1:.6g}n"]
        targets.append(want)
    lines += [".option reltol=1e-4 method=gear", f".tran 10p {tend + END_NS:.6g}n 0 {TRAN_MAX_PS:g}p"] + meas + [".end", ""]
    return "\n".join(lines), targets


_cache = {}


def run_items(cell, c, netlist, ports, e, items, L, p, margin, rdir):
    """[True if Q sits within margin of the item's target over its window],
    simulating only the items not simulated before in this process with the
    same netlist (path, time and size), corner, criterion and margin (a
    damaged Liberty copy shares the runs of the values it did not change)."""
    st = Path(netlist).stat()
    ctx = (str(netlist), st.st_mtime_ns, st.st_size, c.name, c.model, c.vdd, c.temp_c, p["capture_settle_ns"],
           p["capture_window_ns"], margin, tuple(L["slew_index_ns"]), L["slew_lower_pct"], L["slew_upper_pct"])
    keys = [(ctx, it[0], round(it[1], 9), it[2], it[3], it[4]) for it in items]
    todo = [it for it, k in zip(items, keys) if k not in _cache]
    if todo:
        text, targets = deck(cell, c, netlist, ports, e, todo, L, p)
        res = ng.simulate(text, rdir, name="check", raw=False)
        for k, (it, want) in enumerate(zip(todo, targets)):
            if f"qmin{k}" not in res.meas or f"qmax{k}" not in res.meas:
                raise GateError(f"{cell} {c.name}: ngspice printed no window of instance {k} in {rdir}")
            tv = want * c.vdd
            ok = abs(res.meas[f"qmin{k}"] - tv) <= margin and abs(res.meas[f"qmax{k}"] - tv) <= margin
            _cache[(ctx, it[0], round(it[1], 9), it[2], it[3], it[4])] = ok
    return [_cache[k] for k in keys]


def plan(tables, tol, p):
    """Every simulation of one flip-flop: {key: [(key, x, s1, s2, var,
    point, side)]}, side "+" (value + tol) or "-" (value - tol)."""
    out = {}
    for key, (vals, idx1, idx2) in tables.items():
        items = []
        for pt, cval in vals.items():
            for side, x in (("+", cval + tol), ("-", cval - tol)):
                for var in variants(key, p):
                    items.append((key, x, idx1[pt[0]], idx2[pt[1]] if idx2 is not None else None, var, pt, side))
        out[key] = items
    return out


def point_text(key, pt, idx1, idx2, e):
    rp = role_pins(e)
    role, ttype, _ = key
    if ttype == "min_pulse_width":
        return f"index_1[{pt[0]}] ({rp[role]} {idx1[pt[0]]:g} ns)"
    return (f"index_1[{pt[0]}] x index_2[{pt[1]}] ({rp[role]} {idx1[pt[0]]:g} ns, {rp['clock']} "
            f"{idx2[pt[1]]:g} ns)")


def verdicts(cell, corner, tables, items, ok, tol, e):
    """Problems of one table's simulations (items with their results ok)."""
    probs = []
    by_pt = {}
    for it, good in zip(items, ok):
        by_pt.setdefault(it[5], []).append((it, good))
    key = items[0][0]
    role, ttype, tname = key
    vals, idx1, idx2 = tables[key]
    rp = role_pins(e)
    pin, ck = rp[role], rp["clock"]
    what = {("data", "setup_rising"): (f"{pin} changing value + {tol:g} ns before {ck} rises is not captured",
                                       f"{pin} changing value - {tol:g} ns before {ck} rises is still captured"),
            ("data", "hold_rising"): (f"{pin} changing value + {tol:g} ns after {ck} rises is captured (the old "
                                      "value lost)",
                                      f"{pin} changing value - {tol:g} ns after {ck} rises keeps the old value"),
            ("reset_b", "recovery_rising"): (f"{pin} rising value + {tol:g} ns before {ck} rises: the edge does "
                                             "not capture 1",
                                             f"{pin} rising value - {tol:g} ns before {ck} rises: the edge still "
                                             "captures 1"),
            ("reset_b", "removal_rising"): (f"{pin} rising value + {tol:g} ns after {ck} rises: the edge captures "
                                            "1 (the reset not held through it)",
                                            f"{pin} rising value - {tol:g} ns after {ck} rises: the edge still "
                                            "leaves 0"),
            ("clock", "min_pulse_width"): (f"a {pin} {'high' if tname == 'rise_constraint' else 'low'} pulse of "
                                           f"value + {tol:g} ns does not capture {rp['data']}",
                                           f"a {pin} {'high' if tname == 'rise_constraint' else 'low'} pulse of "
                                           f"value - {tol:g} ns still captures {rp['data']} for every written value"),
            ("reset_b", "min_pulse_width"): (f"a {pin} low pulse of value + {tol:g} ns does not reset "
                                             f"{rp['output']}",
                                             f"a {pin} low pulse of value - {tol:g} ns still resets "
                                             f"{rp['output']}")}[(role, ttype)]
    for pt, rs in by_pt.items():
        where = (f"{cell} {corner} pin {pin} {ttype} {tname} at {point_text(key, pt, idx1, idx2, e)}: "
                 f"value {vals[pt]:g} ns")
        plus = [good for it, good in rs if it[6] == "+"]
        minus = [good for it, good in rs if it[6] == "-"]
        if not plus or not minus:
            raise GateError(f"{where}: not simulated on both sides")
        if not all(plus):
            probs.append(f"{where}: {what[0]}")
        if all(minus):
            probs.append(f"{where}: {what[1]} (the value is not the least)")
    return probs
