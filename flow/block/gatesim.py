"""Gate-level simulation of the routed block with Icarus Verilog and SDF delays.

The routed netlist (route.tcl's routed.v: the clock tree's and hold
buffers included) runs with the APRON cell models (verilog/apron.v,
compiled with -gspecify) and the SDF that OpenSTA writes at the corner of
spec [block.sim] from the OpenRCX parasitics ($sdf_annotate on the block
instance). The testbench (written here into the run folder) holds the reset
port low for two clock periods, releases it at a falling clock edge, and
samples every counter of spec [block.sim.counters] at the falling edge
before the first rising edge after the release and after each of the next
2N rising edges (N stages a counter): 2N + 1 states, one full Johnson cycle
back to the start. Every other input port is held at 0.

The expected sequence is the Johnson counter's definition (johnson_sequence:
from all zeros, stage 0 takes the inverse of stage N-1 and stage k takes
stage k-1), not anything read from the netlist or the simulation. The
verdict names, for each counter that differs, the first cycle that differs,
what was read and what was expected. A missing netlist, model file or SDF,
an SDF that Icarus cannot open, a sample that is missing or unreadable, or
an X or Z on a counter output cannot be judged otherwise: GateError (cannot
run) for the first three and for an SDF that Icarus cannot parse (a syntax
error: truncated or garbled), a named failure for an X/Z state.

Icarus's SDF warnings (lines with "SDF" from vvp) are collected and reported
(sdf_warnings), not judged: see flow/block/README.md for which entries it
ignores.
"""
import re
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(FLOW))
from common import ROOT, GateError, require_file, require_tool, run  # noqa: E402


def johnson_sequence(n, steps=None):
    """States of an n-stage Johnson counter from all zeros, each a tuple
    (stage 0, ..., stage n-1): steps + 1 states (default 2n + 1, one full
    cycle back to all zeros)."""
    if n < 1:
        raise GateError("a Johnson counter needs at least one stage")
    steps = 2 * n if steps is None else steps
    s = (0,) * n
    out = [s]
    for _ in range(steps):
        s = (1 - s[-1],) + s[:-1]
        out.append(s)
    return out


def testbench(top, inputs, outputs, clock, reset, period_ns, samples, sdf, counters):
    """The testbench's text. counters: {name: [output ports, stage 0 first]}."""
    half = period_ns / 2
    L = ["`timescale 1ns/1ps", "module tb;"]
    for p in inputs:
        L.append(f"  reg {p};")
    for p in outputs:
        L.append(f"  wire {p};")
    conns = ", ".join(f".{p}({p})" for p in list(inputs) + list(outputs))
    L.append(f"  {top} dut ({conns});")
    L.append(f'  initial $sdf_annotate("{sdf}", dut);')
    L.append("  integer k;")
    L.append("  initial begin")
    for p in inputs:
        L.append(f"    {p} = 1'b0;")
    L.append(f"    forever #{half:g} {clock} = ~{clock};")
    L.append("  end")
    L.append("  initial begin")
    L.append(f"    #{2 * period_ns:g} {reset} = 1'b1;")
    L.append(f"    for (k = 0; k < {samples}; k = k + 1) begin")
    fields = " ".join(f"{name}=%b" for name in counters)
    args = ", ".join("{" + ", ".join(reversed(ports)) + "}" for ports in counters.values())
    L.append(f'      $display("APRON-SIM %0d {fields}", k, {args});')
    L.append(f"      #{period_ns:g};")
    L.append("    end")
    L.append('    $display("APRON-SIM-END");')
    L.append("    $finish;")
    L.append("  end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


SIM_LINE = re.compile(r"^APRON-SIM (\d+)((?: \w+=\S+)+)\s*$")


def parse_sim(text, counters, samples):
    """{counter: [state tuples, stage 0 first]} from vvp's output; each
    sample line must be there once, in order, with every counter. A missing
    end line, a missing or garbled sample fails (GateError)."""
    if "APRON-SIM-END" not in text:
        raise GateError("gate-level simulation: no APRON-SIM-END (crashed or cut short)")
    got = {c: [] for c in counters}
    k = 0
    for l in text.splitlines():
        if not l.startswith("APRON-SIM ") :
            continue
        m = SIM_LINE.match(l)
        if not m or int(m.group(1)) != k:
            raise GateError(f"gate-level simulation: unparsable or out-of-order line {l!r}")
        vals = dict(f.split("=", 1) for f in m.group(2).split())
        if set(vals) != set(counters):
            raise GateError(f"gate-level simulation: line {l!r} does not hold the counters {sorted(counters)}")
        for c, ports in counters.items():
            v = vals[c]
            if len(v) != len(ports) or not re.fullmatch(r"[01xXzZ]+", v):
                raise GateError(f"gate-level simulation: counter {c} value {v!r} in {l!r}")
            # printed stage N-1 first
            got[c].append(tuple(int(b) if b in "01" else b.lower() for b in reversed(v)))
        k += 1
    if k != samples:
        raise GateError(f"gate-level simulation: {k} samples, {samples} expected")
    return got


def _bits(state):
    """A state as the testbench prints it: stage N-1 first."""
    return "".join(str(b) for b in reversed(state))


def sim_verdict(got, expected):
    """Failures: for each counter whose states differ from `expected`
    ({counter: [states]}), the first differing cycle (cycle 0 is the state
    after reset)."""
    fails = []
    for c in sorted(expected):
        exp, g = expected[c], got.get(c)
        if g is None:
            raise GateError(f"gate-level simulation: no samples of counter {c}")
        if len(g) != len(exp):
            raise GateError(f"gate-level simulation: counter {c}: {len(g)} samples, {len(exp)} expected")
        for k, (a, b) in enumerate(zip(g, exp)):
            if a != b:
                fails.append(f"counter {c} cycle {k}: {_bits(a)} (stage {len(a) - 1} first), expected {_bits(b)}")
                break
    return fails


def run_gatesim(rundir, netlist, sdf, source_netlist, sp, expected=None, models=None):
    """Simulate; returns dict(ok, cycles, failures, got, expected,
    sdf_warnings). expected: {counter: [states]} (default: the Johnson
    sequence of each counter of the specification)."""
    import block
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    netlist = require_file(Path(netlist), "routed netlist").resolve()
    sdf = require_file(Path(sdf), "SDF").resolve()
    models = require_file(Path(models) if models else ROOT / "verilog" / "apron.v", "Verilog cell models").resolve()
    s = sp["block"]["sim"]
    counters = {c: list(ports) for c, ports in s["counters"].items()}
    n = {c: len(p) for c, p in counters.items()}
    if len(set(n.values())) != 1:
        raise GateError(f"counters of unequal length {n}: one sample count cannot cover them")
    samples = 2 * next(iter(n.values())) + 1
    if expected is None:
        expected = {c: johnson_sequence(k) for c, k in n.items()}
    ins, outs, _ = block.netlist(source_netlist)
    clock, reset = sp["block"]["sdc"]["clock_port"], sp["block"]["sdc"]["reset_port"]
    for p in (clock, reset):
        if p not in ins:
            raise GateError(f"port {p} is not an input of {source_netlist}")
    for c, ports in counters.items():
        for p in ports:
            if p not in outs:
                raise GateError(f"counter {c}: port {p} is not an output of {source_netlist}")
    tb = rundir / "tb.v"
    tb.write_text(testbench(sp["block"]["name"], ins, outs, clock, reset, sp["block"]["sdc"]["clock_period_ns"],
                            samples, sdf.resolve(), counters))
    vvp = rundir / "sim.vvp"
    if vvp.exists():
        vvp.unlink()
    p = run([require_tool("iverilog"), "-gspecify", "-ginterconnect", "-o", str(vvp), str(tb), str(netlist), str(models)],
            cwd=rundir, log=rundir / "iverilog.log")
    if p.returncode != 0:
        raise GateError(f"iverilog exited {p.returncode} (see {rundir / 'iverilog.log'})")
    log = rundir / "vvp.log"
    p = run([require_tool("vvp"), "-n", str(vvp)], cwd=rundir, log=log)
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        raise GateError(f"vvp exited {p.returncode} (see {log})")
    if re.search(r"Unable to open SDF", text):
        raise GateError(f"Icarus could not open the SDF {sdf} (see {log})")
    bad = [l.strip() for l in text.splitlines() if l.startswith("SDF ") and re.search(r"syntax error|malformed", l, re.I)]
    if bad:
        # a truncated or garbled SDF: Icarus stops reading it where it fails
        raise GateError(f"Icarus could not read the SDF {sdf}: {bad[0]} (see {log})")
    warns, errors = sdf_messages(text, sdf.read_text(errors="replace").splitlines())
    got = parse_sim(text, counters, samples)
    fails = []
    if errors:
        # an SDF entry Icarus could not apply: the simulation is not the routed
        # design's timing
        fails.append(f"Icarus could not apply SDF entries ({len(errors)} distinct messages), first: {errors[0]}")
    for c, states in got.items():
        bad = [k for k, st in enumerate(states) if any(b not in (0, 1) for b in st)]
        if bad:
            fails.append(f"counter {c} cycle {bad[0]}: {_bits(states[bad[0]])} holds X or Z")
    if not any(f.startswith("counter ") for f in fails):
        fails += sim_verdict(got, expected)
    return dict(ok=not fails, cycles=samples - 1, failures=fails, got=got, expected=expected, sdf_warnings=warns,
                sdf_errors=errors)


def sdf_messages(text, sdf_lines=None):
    """(warnings, errors) of vvp's SDF annotation: the "SDF WARNING" and
    "SDF ERROR" lines, each with the SDF line number taken out and counted
    (a list of "<message> (<count>x)"). An error on a header line of the SDF
    (VOLTAGE, PROCESS, TEMPERATURE: OpenSTA writes them as min::max without
    a typical value, which Icarus reports as "Chosen value not defined")
    concerns no delay: it is listed among the warnings, marked "(header
    <keyword>)". sdf_lines: the SDF's lines, to look the header lines up."""
    sdf_lines = sdf_lines or []
    warn, err = {}, {}
    for l in text.splitlines():
        l = l.strip()
        m = re.match(r"^SDF (WARNING|ERROR): \S+?:(\d+): (.*)$", l)
        if not m:
            if l.startswith("SDF "):
                err[l] = err.get(l, 0) + 1
            continue
        kind, n, msg = m.group(1), int(m.group(2)), m.group(3)
        src = sdf_lines[n - 1].strip() if 0 < n <= len(sdf_lines) else ""
        hm = re.match(r"^\((VOLTAGE|PROCESS|TEMPERATURE)\b", src)
        if kind == "ERROR" and hm:
            kind, msg = "WARNING", f"{msg} (header {hm.group(1)})"
        d = warn if kind == "WARNING" else err
        d[msg] = d.get(msg, 0) + 1
    return [f"{k} ({n}x)" for k, n in warn.items()], [f"{k} ({n}x)" for k, n in err.items()]
