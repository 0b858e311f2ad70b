"""The capacitance benches' time step and window (flow/resim/capbench.py)
against fine ones: a study, not a gate. Each capacitance deck of the
selected cells, corners and pins runs as the re-simulation gate runs it
(capbench TRTOL, TMAX_PS, SETTLE_NS), with a fine step (FINE: trtol 1,
largest step 2 ps) and with a window twice as long (settle 2 * SETTLE_NS).
For every figure (pin, state and edge) the study prints the worst relative
difference of the gate's run from the fine and the long runs, the same for
the greatest of each pin and edge (the judged figure), as a fraction of
the specification's resim_rel too, and the runs' times.

usage: capstep.py [--cells a,b] [--corners a,b] [--pex DIR] [--rundir DIR] [--jobs N]
  default: every logic, latch and flip-flop cell, every characterised
  corner, the netlists in run/pex (make pex), $APRON_JOBS workers (one
  thread per ngspice run).
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "char"))
sys.path.insert(0, str(HERE))
import capbench  # noqa: E402
import ngspice as ng  # noqa: E402
from common import ROOT, GateError, jobs, spec  # noqa: E402

FINE = {"TRTOL": 1, "TMAX_PS": 2.0}


def variants():
    """{name: {capbench setting: value}} of the runs compared."""
    return {"gate": {}, "fine": dict(FINE), "long": {"SETTLE_NS": 2 * capbench.SETTLE_NS}}


def decks(cell, c, pex_dir, L, s):
    """[(pin, variant, deck text, edges)] of one cell at corner c."""
    import pex
    net = Path(pex_dir) / f"tb_{cell}" / f"tb_{cell}_pex.spice"
    if not net.is_file():
        raise GateError(f"no extracted netlist {net} (make pex)")
    ports = pex.subckt_ports(net, f"tb_{cell}")
    e = capbench.expected(cell, s)
    out = []
    for pin in e["inputs"]:
        for name, setting in variants().items():
            keep = {k: getattr(capbench, k) for k in setting}
            try:
                for k, v in setting.items():
                    setattr(capbench, k, v)
                text, eds = capbench.deck(cell, c, net, ports, e, pin, L)
            finally:
                for k, v in keep.items():
                    setattr(capbench, k, v)
            out.append((pin, name, text, eds))
    return e, out


def main():
    s = spec()
    L, t = s["liberty"], s["tolerance"]
    lib = s["library"]
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default=",".join(list(lib["logic_cells"]) + list(lib.get("latch_cells", []))
                                                + list(lib.get("flop_cells", []))))
    ap.add_argument("--corners", default=None)
    ap.add_argument("--pex", default=str(ROOT / "run" / "pex"))
    ap.add_argument("--rundir", default=str(ROOT / "run" / "capstep"))
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args()
    work = []
    for c in ng.corners(characterised=True, names=a.corners.split(",") if a.corners else None):
        for cell in a.cells.split(","):
            e, ds = decks(cell, c, a.pex, L, s)
            for pin, name, text, eds in ds:
                work.append((c, cell, e, pin, name, text, eds))

    def run(w):
        c, cell, e, pin, name, text, eds = w
        t0 = time.time()
        res = capbench.simulate(text, eds, Path(a.rundir) / c.name / cell / f"{pin}_{name}", f"{cell} {c.name}")
        return w, res, time.time() - t0

    done = list(ThreadPoolExecutor(max_workers=a.jobs or jobs()).map(run, work))
    figs, times = {}, {}
    for (c, cell, e, pin, name, _, _), res, dt in done:
        f, _ = capbench.pin_figures(e, pin, res, c.vdd, t["output_level_margin_v"], f"{cell} {c.name}")
        figs.setdefault(name, {})[(c.name, cell, pin)] = f
        times[name] = times.get(name, 0.0) + dt
    print(f"capacitance benches: trtol {capbench.TRTOL:g}, largest step {capbench.TMAX_PS:g} ps, settle "
          f"{capbench.SETTLE_NS:g} ns; fine: trtol {FINE['TRTOL']:g}, largest step {FINE['TMAX_PS']:g} ps; long: "
          f"settle {2 * capbench.SETTLE_NS:g} ns")
    for other in ("fine", "long"):
        worst, worst_g = (0.0, None), (0.0, None)
        for key, f in figs[other].items():
            g = figs["gate"][key]
            for dr in ("rise", "fall"):
                for (st, v), (_, x) in zip(f[dr], g[dr]):
                    d = abs(x / v - 1)
                    if d >= worst[0]:
                        worst = (d, f"{' '.join(key)} {dr} in state {st}: {x * 1e3:.4g} against {v * 1e3:.4g} fF")
                if f[dr]:
                    v = capbench.greatest_state(f[dr])[1]
                    x = capbench.greatest_state(g[dr])[1]
                    d = abs(x / v - 1)
                    if d >= worst_g[0]:
                        worst_g = (d, f"{' '.join(key)} greatest {dr}: {x * 1e3:.4g} against {v * 1e3:.4g} fF")
        print(f"against {other}: worst figure {100 * worst[0]:.3f} % ({worst[0] / t['resim_rel']:.3f} of resim_rel; "
              f"{worst[1]}); worst greatest {100 * worst_g[0]:.3f} % ({worst_g[1]})")
    print("ngspice time (sum of runs): " + ", ".join(f"{k} {v:.1f} s" for k, v in times.items()))


if __name__ == "__main__":
    main()
