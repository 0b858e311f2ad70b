"""Gate "sim_logic": each logic cell's extracted layout reproduces its
Verilog model's truth table, and each latch's and flip-flop's extracted
layout follows its Verilog model through a fixed sequence, at every
characterised corner.

usage: sim_logic.py [CELL ...]     (default: spec [library] logic_cells,
                                    then latch_cells, then flop_cells)

For each cell, flow/pex.py extracts build/gds/tb_<cell>.gds (tap | cell |
tap) with Magic into run/pex/tb_<cell>/tb_<cell>_pex.spice.

Logic cells (check_cell). The expected truth table comes from the Verilog
model verilog/apron.v, run with iverilog over every input vector
(flow/verilog.py truth_table). On the extracted netlist ngspice then runs,
at each corner with `characterised = true` (typical and slow):
  * an operating point per input vector (one cell instance per vector,
    inputs at 0 V or VDD, VSS at 0 V), and
  * a transient that applies every vector in counting order and then in
    reverse (20 ns each, 0.1 ns edges), read at the end of each step.
Every output, in every vector of both runs, must lie within
tolerance.output_level_margin_v of the rail the model gives (0 V or VDD).

Latch cells (check_latch). A fixed sequence (flow/verilog.py
LATCH_SEQUENCE, no random draw): one of D and G changes at the start of each
20 ns step from t = 0 (G = 1, D = 0 at t = 0, so the operating point starts
from a written 0), covering transparency (D changes while G = 1 and Q
follows), hold (G falls, Q keeps), and D changing during hold (Q must not
follow), for both stored values, and writes after hold. The edges have the
specification's smallest input transition (liberty slew_index_ns[0]) at
typical and its largest (slew_index_ns[-1]) at slow, for D and G alike, so
that the writes are checked under the slowest edges of the characterised
range. Q is read 1 ns before the end of each step and must lie within the
margin of the rail that iverilog gives when it runs the model on the same
sequence (verilog.latch_run; the model is instantiated by position, in the
cell's CDL port order). The extracted netlist must also hold each storage
node of spec [storage.<cell>] by name (the label inside the cell names its
net <cell>_<n>.<node> after flattening).

Both kinds of deck set `.option rshunt=1e12`: ngspice puts 1 TOhm from
every node to ground. A node that nothing drives (a wire cut in the layout,
leaving a gate on a node of its own) would otherwise make the matrix
singular and stop ngspice, which is "cannot run"; with the shunt it settles
near 0 V and the fault shows as a wrong output level in a named vector (a
judged FAIL). On a driven node the shunt draws at most VDD / 1 TOhm = 3.3
pA, which moves a logic level by pA x kOhm (nanovolts) through the driver's
output resistance: far below the margin.

Two kinds of failure (flow/common.py):
  * judged FAIL (ok False, detail): an output level outside the margin,
    naming the cell, corner, vector (inputs) or sample (time, step, D and
    G), output pin, observed level and expected level; a storage node's
    name missing from the extracted netlist, naming the node; or the
    extracted subcircuit's port list differing from the model's pins,
    naming the cell and the pins.
  * cannot run (GateError): a missing or empty netlist, file or tool, no
    single subcircuit in the netlist, an ngspice error (a garbled netlist,
    an unknown model, a singular matrix), a missing port vector, a model
    output that is not 0 or 1 at a sample, or nothing to judge (no corner,
    no cell, no storage node in the specification).

Flip-flop cells (check_flop). The same on a fixed sequence of (CLK, D,
RESET_B) (flow/verilog.py FLOP_SEQUENCE): reset asserted from t = 0 and
released at a fixed step, asserted again while CLK is 1 and while it is 0
and released in both phases, a CLK rising edge during reset, both D values
captured, and D changing while CLK is 1 and while it is 0 without Q
following; the edges as the latches'; Q read 1 ns before the end of each
20 ns step against iverilog running the model (verilog.flop_run).

check_cell(cell, netlist, corners), check_latch(cell, netlist, corners) and
check_flop(cell, netlist, corners) are usable on any extracted netlist (for example one extracted from a
damaged layout); they return (ok, detail).
"""
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ngspice as ng  # noqa: E402
from common import GateError, main_wrapper, require_file, require_tool, run_dir, spec  # noqa: E402

STEP_NS = 20.0
EDGE_NS = 0.1

def model_truth_table(cell, vfile=None, rundir=None):
    """Truth table of cell from the Verilog model (iverilog run in rundir)."""
    import verilog
    vf = Path(vfile) if vfile else verilog.VERILOG
    return verilog.truth_table(cell, vf, Path(rundir) if rundir else run_dir("sim_logic", "tt", cell))


def subckts(path):
    return re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I)


def pick_subckt(cell, netlist, subckt=None):
    """The subcircuit of `netlist` to test: `subckt` if given, else
    tb_<cell>, else the netlist's only subcircuit; none of these cannot run."""
    if subckt is not None:
        return subckt
    names = subckts(netlist)
    if f"tb_{cell}" in names:
        return f"tb_{cell}"
    if len(names) == 1:
        return names[0]
    raise GateError(f"{cell}: {Path(netlist).name}: no single subcircuit to test (found {names})")


def judge_levels(samples, margin):
    """Verdict on output levels.

    samples: [(label, volts, expected_volts)]. Returns (ok, worst) where
    worst is the sample with the greatest |volts - expected| (the first such
    sample when several are equal); ok when that distance is within margin."""
    if not samples:
        raise GateError("no output level to judge")
    worst = None
    for s in samples:
        d = abs(s[1] - s[2])
        if worst is None or d > worst[0]:
            worst = (d, s)
    return worst[0] <= margin, worst[1]


def vector_text(iv):
    """Input vector as text: "A=0 B=1"."""
    return " ".join(f"{p}={b}" for p, b in iv.items())


def check_cell(cell, netlist, corners=None, vfile=None, rundir=None, margin=None, subckt=None):
    """(ok, detail): does the extracted `netlist` of cell reproduce the
    Verilog model at each corner (names or ngspice.Corner; default: the
    characterised corners)? The detail has one part per corner, "corner:
    pass, ..." or "corner: FAIL, ...", naming the worst vector and output."""
    require_tool("ngspice")
    netlist = Path(netlist).resolve()
    require_file(netlist, "extracted netlist")
    margin = spec()["tolerance"]["output_level_margin_v"] if margin is None else margin
    if corners is None:
        cs = ng.corners(characterised=True)
    else:
        cs = [c if isinstance(c, ng.Corner) else ng.corner(c) for c in corners]
    if not cs:
        raise GateError(f"{cell}: nothing judged: no corner to simulate")
    rundir = Path(rundir) if rundir else run_dir("sim_logic", cell)
    rows = model_truth_table(cell, vfile, rundir / "tt")
    if not rows:
        raise GateError(f"{cell}: nothing judged: the model gives no vector")
    ins, outs = list(rows[0][0]), list(rows[0][1])
    subckt = pick_subckt(cell, netlist, subckt)
    import pex
    ports = pex.subckt_ports(netlist, subckt)
    want = set(ins + outs + ["VDD", "VSS"])
    if set(ports) != want or len(ports) != len(want):
        missing = sorted(want - set(ports))
        extra = sorted(set(ports) - want)
        return False, (f"{cell}: subcircuit {subckt} ports {ports}, expected {sorted(want)}"
                       + (f"; missing pin(s) {' '.join(missing)}" if missing else "")
                       + (f"; extra port(s) {' '.join(extra)}" if extra else "")
                       + ("; a port twice" if len(ports) != len(set(ports)) else ""))
    details = []
    all_ok = True
    for c in cs:
        v = c.vdd
        samples = []
        # operating point, one instance per vector
        lines = [ng.header(c, f"APRON sim_logic {cell} operating points"), ".option rshunt=1e12",
                 f".include {netlist}", f"Vdd vdd 0 DC {v:g}"]
        for k, (iv, ov) in enumerate(rows):
            n = {"VDD": "vdd", "VSS": "0"}
            for p in ins:
                n[p] = f"i{k}_{p}"
                lines.append(f"Vi{k}_{p} i{k}_{p} 0 DC {v * iv[p]:g}")
            for p in outs:
                n[p] = f"o{k}_{p}"
            lines.append(f"X{k} " + " ".join(n[p] for p in ports) + f" {subckt}")
        lines += [".op", ".end", ""]
        try:
            res = ng.simulate("\n".join(lines), rundir / c.name, name="op")
            raw = ng.read_raw(res.raw)
            for k, (iv, ov) in enumerate(rows):
                for p in outs:
                    samples.append((f"operating point {vector_text(iv)}: {p}", float(ng.vec(raw, f"v(o{k}_{p})")[0]), v * ov[p]))
        except GateError as e:
            raise GateError(f"{cell} {c.name}: operating point run failed: {e}")
        # transient through every vector, forward then backward
        seq = list(range(len(rows))) + list(range(len(rows) - 1, -1, -1))
        lines = [ng.header(c, f"APRON sim_logic {cell} transient"), ".option rshunt=1e12",
                 f".include {netlist}", f"Vdd vdd 0 DC {v:g}"]
        n = {"VDD": "vdd", "VSS": "0"}
        for p in ins:
            n[p] = f"in_{p}"
            pts = []
            t = 0.0
            prev = rows[seq[0]][0][p]
            pts.append(f"0 {v * prev:g}")
            for s_i, k in enumerate(seq):
                val = rows[k][0][p]
                if s_i > 0 and val != prev:
                    pts.append(f"{t:g}n {v * prev:g} {t + EDGE_NS:g}n {v * val:g}")
                prev = val
                t += STEP_NS
            pts.append(f"{t:g}n {v * prev:g}")
            lines.append(f"Vin_{p} in_{p} 0 PWL(" + " ".join(pts) + ")")
        for p in outs:
            n[p] = f"out_{p}"
        lines.append("X0 " + " ".join(n[p] for p in ports) + f" {subckt}")
        tstop = STEP_NS * len(seq)
        lines += [".option method=gear", f".tran 0.1n {tstop:g}n 0 0.1n", ".end", ""]
        try:
            res = ng.simulate("\n".join(lines), rundir / c.name, name="tran")
            raw = ng.read_raw(res.raw)
            t = ng.vec(raw, "time")
            for s_i, k in enumerate(seq):
                ts = (s_i + 1) * STEP_NS * 1e-9 - 0.5e-9
                for p in outs:
                    vo = float(np.interp(ts, t, ng.vec(raw, f"v(out_{p})")))
                    samples.append((f"transient step {s_i} {vector_text(rows[k][0])}: {p}", vo, v * rows[k][1][p]))
        except GateError as e:
            raise GateError(f"{cell} {c.name}: transient run failed: {e}")
        ok, worst = judge_levels(samples, margin)
        all_ok &= ok
        nbad = sum(1 for _, vo, want in samples if abs(vo - want) > margin)
        details.append(f"{c.name}: {'pass' if ok else 'FAIL'}, worst {worst[0]} at {worst[1]:.6g} V (expected {worst[2]:g} V, "
                       f"{abs(worst[1] - worst[2]):.3g} V off" + (")" if ok else f", outside {margin} V; "
                                                                  f"{nbad} of {len(samples)} samples outside)"))
    return bool(all_ok), f"{cell}: " + "; ".join(details)


# ---- latches ----------------------------------------------------------------------

# Input transition of the latch sequence's D and G edges at each corner, as
# a position in spec [liberty] slew_index_ns (20 %-80 %): the largest at
# slow, so that the writes and holds are checked under the slowest edges of
# the characterised range, the smallest at typical, the fastest edges.
LATCH_EDGE_INDEX = {"typical": 0, "slow": -1}
SAMPLE_BEFORE_NS = 1.0   # samples 1 ns before the end of each step


def latch_edge_ns(corner):
    """(20-80 % transition ns, full 0-100 % ramp ns) of the latch
    sequence's edges at a corner."""
    L = spec()["liberty"]
    name = corner.name if isinstance(corner, ng.Corner) else corner
    if name not in LATCH_EDGE_INDEX:
        raise GateError(f"corner {name}: no latch edge transition is chosen for it (LATCH_EDGE_INDEX)")
    slew = L["slew_index_ns"][LATCH_EDGE_INDEX[name]]
    return slew, slew / ((L["slew_upper_pct"] - L["slew_lower_pct"]) / 100.0)


def storage_problems(cell, netlist):
    """Problems of the storage nodes' names (spec [storage.<cell>] nodes)
    in an extracted netlist: a node whose name is missing (its label did
    not survive extraction, or was not drawn) or found twice."""
    import pex
    nodes = spec().get("storage", {}).get(cell, {}).get("nodes")
    if not nodes:
        raise GateError(f"{cell}: spec [storage.{cell}] names no storage node")
    probs = []
    for n, found in pex.storage_node_names(netlist, cell, nodes).items():
        if not found:
            probs.append(f"storage node {n} not in the extracted netlist (no net named {n} or {cell}_<n>.{n})")
        elif len(found) > 1:
            probs.append(f"storage node {n} named by {len(found)} nets: {' '.join(found)}")
    return probs


def sequence_check(cell, netlist, subckt, cs, margin, rundir, output, pins, seq, step, want_q, what):
    """(ok, detail) of a sequential cell's extracted `netlist` driven through
    `seq` (per step, one 0/1 value per pin of `pins`; one pin changes at the
    start of a step of `step` ns, with the corner's edge transition,
    latch_edge_ns) against want_q (per step, the model's (sample time ns,
    Q 0|1|None)), at each corner of cs: check_latch and check_flop. The
    subcircuit's ports must be `pins`, `output`, VDD and VSS; each storage
    node must keep its name (storage_problems). Every sample of Q must lie
    within `margin` of the model's rail; a model output of x or z matches no
    level. `what` names the cell kind in the run and in the messages."""
    import pex
    subckt = pick_subckt(cell, netlist, subckt)
    ports = pex.subckt_ports(netlist, subckt)
    want = set(pins) | {output, "VDD", "VSS"}
    if set(ports) != want or len(ports) != len(want):
        missing, extra = sorted(want - set(ports)), sorted(set(ports) - want)
        return False, (f"{cell}: subcircuit {subckt} ports {ports}, expected {sorted(want)}"
                       + (f"; missing pin(s) {' '.join(missing)}" if missing else "")
                       + (f"; extra port(s) {' '.join(extra)}" if extra else "")
                       + ("; a port twice" if len(ports) != len(set(ports)) else ""))
    details, all_ok = [], True
    sprobs = storage_problems(cell, netlist)
    if sprobs:
        all_ok = False
        details.append("; ".join(sprobs))
    for c in cs:
        v = c.vdd
        slew, ramp = latch_edge_ns(c)
        lines = [ng.header(c, f"APRON sim_logic {cell} {what} sequence, edges {slew:g} ns (20-80 %)"),
                 ".option rshunt=1e12", f".include {netlist}", f"Vdd vdd 0 DC {v:g}"]
        n = {"VDD": "vdd", "VSS": "0", output: "out_q"}
        for k_in, pin in enumerate(pins):
            n[pin] = f"in_{pin}"
            prev = seq[0][k_in]
            pts = [f"0 {v * prev:g}"]
            for s_i, st in enumerate(seq):
                val = st[k_in]
                t0 = s_i * step
                if s_i > 0 and val != prev:
                    pts.append(f"{t0:g}n {v * prev:g} {t0 + ramp:.9g}n {v * val:g}")
                prev = val
            pts.append(f"{len(seq) * step:g}n {v * prev:g}")
            lines.append(f"Vin_{pin} in_{pin} 0 PWL(" + " ".join(pts) + ")")
        lines.append("X0 " + " ".join(n[p] for p in ports) + f" {subckt}")
        tstop = len(seq) * step
        lines += [".option method=gear", f".tran 0.05n {tstop:g}n 0 0.05n", ".end", ""]
        try:
            res = ng.simulate("\n".join(lines), rundir / c.name, name=what.split("-")[-1])
            raw = ng.read_raw(res.raw)
            tv = ng.vec(raw, "time")
            qv = ng.vec(raw, "v(out_q)")
        except GateError as err:
            raise GateError(f"{cell} {c.name}: {what} transient run failed: {err}")
        samples, unknown = [], []
        for s_i, (st, (ts, q)) in enumerate(zip(seq, want_q)):
            vo = float(np.interp(ts * 1e-9, tv, qv))
            ins = " ".join(f"{p}={x}" for p, x in zip(pins, st))
            lab = f"t={ts:g} ns (step {s_i}: {ins}): {output}"
            if q is None:
                # the model's output is x or z: no level of the layout matches it
                unknown.append(f"{lab} at {vo:.4g} V, expected x (the model's {output} is not 0 or 1)")
            else:
                samples.append((lab, vo, v * q))
        ok, worst = judge_levels(samples, margin) if samples else (False, None)
        ok = ok and not unknown
        all_ok &= ok
        bad = [f"{lab} at {vo:.4g} V, expected {exp:g} V ({output}={round(exp / v)})"
               for lab, vo, exp in samples if abs(vo - exp) > margin]
        bad = sorted(bad + unknown, key=lambda x: float(x[2:].split(" ns")[0]))
        if ok:
            details.append(f"{c.name}: pass, edges {slew:g} ns, {len(samples)} samples, worst {worst[0]} at {worst[1]:.6g} V "
                           f"(expected {worst[2]:g} V)")
        else:
            details.append(f"{c.name}: FAIL, edges {slew:g} ns, {len(bad)} of {len(seq)} samples outside {margin} V "
                           f"of the model's level: " + ", ".join(bad[:4]) + (" ..." if len(bad) > 4 else ""))
    return bool(all_ok), f"{cell}: " + "; ".join(details)


def sequence_setup(cell, netlist, corners, rundir, margin):
    """(netlist, margin, corners, rundir) of check_latch and check_flop:
    ngspice present, the netlist's absolute path (it must exist), the
    margin (default spec [tolerance] output_level_margin_v), the corners
    (default: the characterised corners; none to judge fails) and the run
    folder (default run/sim_logic/<cell>)."""
    require_tool("ngspice")
    netlist = Path(netlist).resolve()
    require_file(netlist, "extracted netlist")
    margin = spec()["tolerance"]["output_level_margin_v"] if margin is None else margin
    cs = ng.corners(characterised=True) if corners is None else [c if isinstance(c, ng.Corner) else ng.corner(c) for c in corners]
    if not cs:
        raise GateError(f"{cell}: nothing judged: no corner to simulate")
    return netlist, margin, cs, (Path(rundir) if rundir else run_dir("sim_logic", cell))


def check_latch(cell, netlist, corners=None, vfile=None, rundir=None, margin=None, subckt=None):
    """(ok, detail): does the extracted `netlist` of a latch follow its
    Verilog model through verilog.LATCH_SEQUENCE at each corner (default:
    the characterised corners), and does it hold each storage node's name?

    The sequence: one input (D or G) changes at the start of each step of
    verilog.LATCH_STEP_NS from t = 0, with the corner's edge transition
    (latch_edge_ns); Q is read SAMPLE_BEFORE_NS before the end of each
    step. The expected Q at each sample comes from iverilog running the
    model on the same sequence (verilog.latch_run). Every sample of Q must
    lie within tolerance.output_level_margin_v of the expected rail. A FAIL
    names the cell, the corner, each failing sample's time and step, and the
    expected and observed Q."""
    import verilog
    netlist, margin, cs, rundir = sequence_setup(cell, netlist, corners, rundir, margin)
    e = verilog.latch_entry(cell)
    seq, step = verilog.LATCH_SEQUENCE, verilog.LATCH_STEP_NS
    want_q = verilog.latch_run(cell, seq, step, vfile, rundir / "model", SAMPLE_BEFORE_NS)
    return sequence_check(cell, netlist, subckt, cs, margin, rundir, e["output"],
                          (e["enable"], e["data"]), seq, step, want_q, "latch")


def check_flop(cell, netlist, corners=None, vfile=None, rundir=None, margin=None, subckt=None):
    """(ok, detail): does the extracted `netlist` of a flip-flop follow its
    Verilog model through verilog.FLOP_SEQUENCE at each corner (default:
    the characterised corners), and does it hold each storage node's name?

    The sequence (clock, data, reset_b): one input changes at the start of
    each step of verilog.FLOP_STEP_NS from t = 0 (reset asserted from t =
    0 and released at a fixed step, asserted again while the clock is 1 and
    while it is 0; both data values captured; data changing while the clock
    is 1 and while it is 0), with the corner's edge transition
    (latch_edge_ns, as the latches'); Q is read SAMPLE_BEFORE_NS before the
    end of each step. The expected Q at each sample comes from iverilog
    running the model on the same sequence (verilog.flop_run, the model
    instantiated by position in the CDL port order). Every sample of Q must
    lie within tolerance.output_level_margin_v of the expected rail. A FAIL
    names the cell, the corner, each failing sample's time and step with
    the inputs, and the expected and observed Q."""
    import verilog
    netlist, margin, cs, rundir = sequence_setup(cell, netlist, corners, rundir, margin)
    e = verilog.flop_entry(cell)
    seq, step = verilog.FLOP_SEQUENCE, verilog.FLOP_STEP_NS
    want_q = verilog.flop_run(cell, seq, step, vfile, rundir / "model", SAMPLE_BEFORE_NS)
    return sequence_check(cell, netlist, subckt, cs, margin, rundir, e["output"],
                          (e["clock"], e["data"], e["reset_b"]), seq, step, want_q, "flip-flop")


def gate_cells():
    """The gate's default cells: spec [library] logic_cells, then
    latch_cells, then flop_cells."""
    lib = spec()["library"]
    return list(lib["logic_cells"]) + list(lib.get("latch_cells", [])) + list(lib.get("flop_cells", []))


def check(cells, corners=None):
    """(ok, detail) of the gate over `cells` (extracted here with pex):
    logic cells by check_cell, latch cells by check_latch."""
    s = spec()
    if not cells:
        raise GateError("nothing judged: no logic, latch or flip-flop cell to simulate")
    import pex
    oks, dets = [], []
    for cell in cells:
        if cell in s["library"]["logic_cells"]:
            fn = check_cell
        elif cell in s["library"].get("latch_cells", []):
            fn = check_latch
        elif cell in s["library"].get("flop_cells", []):
            fn = check_flop
        else:
            raise GateError(f"{cell} is not a logic, latch or flip-flop cell of the specification")
        net = pex.extract(f"tb_{cell}")
        require_file(net, "extracted netlist")
        ok, d = fn(cell, net, corners)
        oks.append(ok)
        dets.append(d)
    return all(oks), " | ".join(dets)


def main():
    return check(sys.argv[1:] or gate_cells())


if __name__ == "__main__":
    main_wrapper("sim_logic", main)
