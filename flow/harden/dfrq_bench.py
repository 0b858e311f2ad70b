"""Sensitive junction pairs of the DICE flip-flop apron_dice_dfrq_1, on
its schematic, with the strike bench of flow/harden/strike.py.

strike.py's bench holds a latch: it writes with its enable G = 1 and holds
with G = 0. A flip-flop holds in its master while CLK = 1 and in its
slave while CLK = 0, so the flip-flop is wrapped twice as a latch with
ports Q D G VDD VSS (flat subcircuits made from the schematic's device
lines; RESET_B tied to VDD, so every reset device is off):
  * master: CLK = VDD - G (an ideal voltage-controlled source): the bench
    writes D into the master while CLK = 0 and holds it with CLK = 1, the
    slave then transparent, Q following the master;
  * slave: CLK = G, and the gates of the master's pass transistors at VDD
    (the master is transparent, as it is with CLK = 0, also while the
    bench writes): the bench writes through the master into the slave
    while CLK = 1 and holds the slave with CLK = 0, as the flip-flop does.
    In the hold state the circuit is the flip-flop's own (CLK = 0, CKB = 1).
For each half, corner (characterised) and stored value: the held levels of
its four nodes (read, never assumed), each relevant junction struck alone
at spec [strike] cap_fc, and, if none upsets, every pair of relevant
junctions at cap_fc on each. No critical charge is bisected here (the
pairs' set is what the specification lists). The set over both halves is
compared with spec [storage.apron_dice_dfrq_1] sensitive at each corner
(flow/harden/pairs.py check_spec).

usage: $PYTHON_EXE flow/harden/dfrq_bench.py [--corner NAME ...]
"""
import argparse
import itertools
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import ngspice as ng  # noqa: E402
import pairs as P  # noqa: E402
import strike as S  # noqa: E402
from common import GateError, main_wrapper, run_dir, spec  # noqa: E402

CELL = "apron_dice_dfrq_1"
PINS = {"data": "D", "enable": "G", "output": "Q"}
HALVES = {"master": ["X0", "X1", "X2", "X3"], "slave": ["Y0", "Y1", "Y2", "Y3"]}
PASS_GATES = ("MMW0", "MMW1", "MMW2", "MMW3")


def wrappers(outdir):
    """The two latch wrappers of the schematic in one netlist file."""
    sch = S.schematic(CELL, outdir)
    ports, body = S.read_subckt(sch, CELL)
    if [p.upper() for p in ports] != ["Q", "D", "CLK", "RESET_B", "VDD", "VSS"]:
        raise GateError(f"{CELL}: schematic ports {ports}, expected Q D CLK RESET_B VDD VSS")
    names = {l.split()[0][1:].upper() for l in body}
    missing = [g for g in PASS_GATES if g not in names]
    if missing:
        raise GateError(f"{CELL}: the schematic has no master pass transistor {missing}")

    def sub(line, old, new):
        return re.sub(rf"(?<=\s){old}(?=\s)", new, line + " ", flags=re.I).rstrip()

    out = []
    for half in HALVES:
        lines = [f".subckt {CELL}__{half} Q D G VDD VSS"]
        for l in body:
            l = sub(l, "RESET_B", "VDD")
            if half == "master":
                l = sub(l, "CLK", "clk_m")
            else:
                l = sub(l, "CLK", "G")
                if l.split()[0][1:].upper() in PASS_GATES:
                    t = l.split()
                    t[2] = "VDD"          # d g s b of the X instance: the gate
                    l = " ".join(t)
            lines.append(l)
        if half == "master":
            lines.append("Eclk_m clk_m 0 VDD G 1")
        lines.append(".ends")
        out += lines + [""]
    path = Path(outdir) / f"{CELL}_halves.spice"
    path.write_text(f"* {CELL}: the schematic wrapped as two latches (flow/harden/dfrq_bench.py)\n"
                    f".include {sch.resolve()}\n" + "\n".join(out))
    return path


def study_half(half, corners, rundir, net):
    nodes = HALVES[half]
    t = S.target(CELL, net, subckt=f"{CELL}__{half}", pins=PINS)
    sp = S.strike_spec()
    cap = float(sp["cap_fc"])
    out = {c.name: P.CornerStudy(CELL, c.name) for c in corners}
    cv = [(c, v) for c in corners for v in (0, 1)]

    def where(c, v, *parts):
        return rundir / half / c.name / f"value{v}" / "_".join(parts)

    helds = S.run_all([lambda c=c, v=v: S.hold_levels(t, c, v, nodes, where(c, v, "hold"), sp) for c, v in cv])
    for (c, v), h in zip(cv, helds):
        out[c.name].held[v] = {n: h[n] for n in nodes}
    jobs = [(c, v, (j,)) for c, v in cv for j in P.relevant(out[c.name].held[v], nodes)]
    res = S.run_all([lambda c=c, v=v, j=j: S.strike(t, c, v, [S.Strike(n, k, cap) for n, k in j],
                                                     where(c, v, "single", *(f"{n}{k}" for n, k in j)), sp)
                     for c, v, j in jobs])
    for (c, v, j), o in zip(jobs, res):
        out[c.name].singles.setdefault(v, []).append(o)
    hardened = not any(o.upset for o in res)
    if hardened:
        jobs = [(c, v, p) for c, v in cv for p in itertools.combinations(P.relevant(out[c.name].held[v], nodes), 2)]
        res = S.run_all([lambda c=c, v=v, p=p: S.strike(t, c, v, [S.Strike(n, k, cap) for n, k in p],
                                                         where(c, v, "pair", *(f"{n}{k}" for n, k in p)), sp)
                         for c, v, p in jobs])
        for (c, v, p), o in zip(jobs, res):
            out[c.name].pairs.setdefault(v, []).append(o)
    return out, hardened


def study(corners=None):
    cs = ng.corners(characterised=True) if corners is None else [ng.corner(c) for c in corners]
    if not cs:
        raise GateError(f"{CELL}: nothing simulated: no corner")
    rundir = run_dir("strike", CELL)
    net = wrappers(rundir / "netlist")
    merged = {c.name: P.CornerStudy(CELL, c.name) for c in cs}
    hardened = True
    for half in HALVES:
        out, h = study_half(half, cs, rundir, net)
        hardened &= h
        for cname, st in out.items():
            m = merged[cname]
            for v in st.held:
                m.held.setdefault(v, {}).update(st.held[v])
            for v in st.singles:
                m.singles.setdefault(v, []).extend(st.singles[v])
            for v in st.pairs:
                m.pairs.setdefault(v, []).extend(st.pairs[v])
    return P.Study(CELL, HALVES["master"] + HALVES["slave"], merged, hardened)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", nargs="*")
    a = ap.parse_args()
    st = study(a.corner)
    for c, cs in st.corners.items():
        for v in sorted(cs.held):
            print(f"  {c} value {v} held " + " ".join(f"{n}={cs.held[v][n]}" for n in st.nodes))
        ups = [o.junctions[0] for v in cs.singles for o in cs.singles[v] if o.upset]
        print(f"  {c}: single junctions that upset at the cap: {ups or 'none'}")
        for p in sorted(cs.sensitive()):
            print(f"  {c}: sensitive {P.pair_str(p)}")
    return P.check_spec(st, spec())


if __name__ == "__main__":
    main_wrapper("dfrq_sensitive", main)
