"""Characterise APRON's logic, tie, latch and flip-flop cells on their
Magic-extracted netlists and write one Liberty file per characterised
corner. The files hold every cell of spec [library] cells. The latch cells
(latch_cells) are characterised by flow/char/latch.py (its docstring: the
benches, the constraint criterion of spec [latch] and the bisection), the
flip-flops (flop_cells) by flow/char/flop.py (its docstring: the benches,
the criterion of spec [flop]).

usage: characterise.py [--out DIR] [--jobs N] [--corners a,b] [--pex DIR]
  --out    folder of the Liberty files (default build/lib); file and library
           names from spec/apron.toml [corners.*] (liberty, library_name)
  --jobs   parallel ngspice processes (default: $APRON_JOBS, else the number
           of cores); each ngspice run uses one thread in its own run folder
  --pex    take tb_<cell>_pex.spice from DIR/tb_<cell>/ instead of extracting
           build/gds/tb_<cell>.gds afresh (default: extract afresh)

Method (every figure from ngspice on the extracted netlist of tb_<cell>,
tap | cell | tap, flat, with the model default pre_layout=1):
  * Input: a linear ramp whose lo..hi % part (spec [liberty] slew_lower_pct,
    slew_upper_pct) lasts the table's input transition, i.e. a full ramp of
    slew / ((hi - lo) / 100); output load an ideal capacitor from the output
    to VSS equal to the table's load. Per (corner, cell, input slew) one
    transient holds one cell instance per load, each with its own VDD and
    input source. The input rises at 1 ns; each edge owns the window
    W = full ramp + 20 ns from its start, and the next edge starts 1 ns
    after a window ends. Each output must settle within
    output_level_margin_v of its rail by its window's end. Gear
    integration (trapezoidal integration rings in the supply current).
  * cell_rise / cell_fall: input delay_threshold_pct crossing to output
    delay_threshold_pct crossing (output rising / falling).
  * rise_transition / fall_transition: output slew_lower_pct to
    slew_upper_pct crossing time (no derating: slew_derate_from_library 1).
  * rise_power / fall_power (output rising / falling), energy in
    capacitive_load_unit * V^2 (pJ): VDD times the charge drawn from the
    cell's VDD source over the window, less VDD * I_static * W (I_static:
    the mean supply current over the window's last 2 ns, the final state's
    static current), less C_load * VDD^2 when the output rises (the load's
    charge). Fast input edges can make a figure negative: the input's edge
    pushes charge through the PMOS gate capacitance back into VDD (that
    charge is the driver's, on the input net).
  * rise_capacitance / fall_capacitance of an input: flow/char/pincap.py
    (its docstring): the pin's edge from every state the cell can hold, at
    the least input transition and load; each the greatest over the states
    in which the pin rises / falls, capacitance the mean of the two (the
    kit's Liberty convention). Each pin group lists every state's figure.
  * leakage_power per input state: VDD times the DC current drawn from the
    VDD source (operating point, VSS at 0 V), in leakage_power_unit; a
    current whose magnitude is below spec [tolerance] leakage_floor_a is
    below what the operating point resolves and is written as 0 (a current
    back into VDD beyond it fails);
    cell_leakage_power is the mean over the input states (all equally
    likely).
  * Tie cells (spec tie_cells): no input and no timing arc. One operating
    point per corner on tb_<cell>, output unloaded: the output must sit
    within output_level_margin_v of the level of its specification
    function ("1": VDD, "0": VSS), and VDD times the current drawn from
    the VDD source is the leakage of the one state, written as
    cell_leakage_power and as one leakage_power group without `when`.
    With the output unloaded every device of these tie cells sits at zero
    bias (apron_tiehi: the PMOS has VDD on source and drain, the
    diode-connected NMOS holds its gate node at VSS; apron_tielo the
    reverse), so the current is the solver's residue (a few 1e-19 to
    1e-17 A on 2026-12-17) and is written as 0 by the floor above.
  * area: LEF SIZE width x height, in full (not rounded to six digits).
  * default_max_transition and each input pin's max_transition,
    default_max_capacitance and each output pin's max_capacitance: the
    specification's [liberty] max_transition_ns and max_capacitance_pf.
    The writer fails unless each equals the greatest index of its table
    (limits()), and reads the written text back to check every entry
    (liberty.limit_problems()).

pre_layout: the extracted devices keep the model default pre_layout=1.
With it the kit's PSP parameters add gate overlap and gate-to-contact
fringe (lov, dlq, cfrw) that Magic's capacitance-only extraction does not
draw out of the layout; Magic adds only the wiring between nets. Measured
by `$PYTHON_EXE flow/char/prelayout.py` (2026-12-17), apron_inv_1 at 0.2 ns
input transition, 0.01 pF load:
                               typical                 slow
                          tpHL  tpLH   Cin       tpHL  tpLH   Cin
  extracted, pre_layout=1  92.7 128.4 8.02 fF   130.5 165.0 7.70 fF
  extracted, pre_layout=0  87.5 123.5 6.02 fF   123.8 157.3 5.78 fF
  schematic, pre_layout=1  88.5 123.9 6.93 fF   125.1 158.5 6.61 fF
(delays in ps). pre_layout=0 would drop the device-level parasitics that
the extraction does not replace, so the characterisation keeps
pre_layout=1: delays 4-6 % and input capacitance about 2 fF above
pre_layout=0. What might be counted twice is the poly-to-Metal1 coupling
that Magic extracts between A and Y (0.2 fF in tb_apron_inv_1).
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import cellinfo  # noqa: E402
import flop  # noqa: E402
import latch  # noqa: E402
import liberty as lb  # noqa: E402
import measure as ms  # noqa: E402
import ngspice as ng  # noqa: E402
import pincap  # noqa: E402
from common import ROOT, GateError, greatest, main_wrapper, require_tool, run_dir, spec  # noqa: E402

T0_NS = 1.0          # the first input edge starts here
SETTLE_NS = 20.0     # time after the full ramp within each window
GAP_NS = 1.0         # from a window's end to the next edge
STATIC_NS = 2.0      # the static current is the mean over a window's last STATIC_NS
TMAX_PS = 2.0        # largest transient step (1 ps and reltol 1e-5 moved no figure by more than 0.3 %)
RELTOL = 1e-4

COMMAND = "$PYTHON_EXE flow/char/characterise.py --out build/lib"


# ---- units ------------------------------------------------------------------

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit(s, base):
    """Scale of a Liberty unit string such as '1ns', '1pf', '1pW' in SI."""
    m = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*([fpnum]?)" + base + r"\s*", s, re.I)
    if not m:
        raise GateError(f"cannot read unit {s!r} (base {base})")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def units(s):
    L = s["liberty"]
    return {"time": unit(L["time_unit"], "s"), "cap": unit(L["cap_unit"], "f"),
            "power": unit(L["leakage_unit"], "w")}


# ---- arcs from the function ---------------------------------------------------

def arcs(cell, inputs, fns):
    """[(out, in, side-values, sense)] for each (output, input) pair.

    side-values: the first assignment (in counting order) of the other
    inputs for which the output follows the input; sense 'positive_unate'
    or 'negative_unate' (non-unate functions are refused)."""
    out = []
    for o, expr in fns.items():
        for p in inputs:
            others = [q for q in inputs if q != p]
            senses, first = set(), None
            for vals in product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                f0 = lb.eval_function(expr, {**side, p: 0})
                f1 = lb.eval_function(expr, {**side, p: 1})
                if f0 != f1:
                    senses.add("positive_unate" if f1 == 1 else "negative_unate")
                    if first is None:
                        first = side
            if not senses:
                continue
            if len(senses) > 1:
                raise GateError(f"{cell}: {o} = {expr} is not unate in {p}; not supported")
            out.append((o, p, first, senses.pop()))
    if not out:
        raise GateError(f"{cell}: no timing arc in its function")
    return out


# ---- decks --------------------------------------------------------------------

def instance(cell, ports, j, nodes):
    """X line for instance j of tb_<cell>; nodes maps port -> node."""
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise GateError(f"tb_{cell}: extracted ports {missing} have no connection in the bench")
    return f"X{j} " + " ".join(nodes[p] for p in ports) + f" tb_{cell}"


def window(slew_ns, L, settle_ns=SETTLE_NS):
    tr = slew_ns / ((L["slew_upper_pct"] - L["slew_lower_pct"]) / 100.0)
    return tr, tr + settle_ns


def tran_deck(cell, c, netlist, ports, inputs, outputs, arc, slew_ns, loads_pf, L, settle_ns=SETTLE_NS,
              tmax_ps=TMAX_PS):
    o, p, side, _ = arc
    tr, w = window(slew_ns, L, settle_ns)
    t1, t2 = T0_NS, T0_NS + w + GAP_NS
    tstop = t2 + w + GAP_NS
    v = c.vdd
    lines = [ng.header(c, f"APRON characterisation {cell} {o}<-{p} slew {slew_ns} ns"),
             f".include {netlist}"]
    saves = []
    for j, cl in enumerate(loads_pf):
        nodes = {"VSS": "0", "VDD": f"vdd{j}"}
        lines.append(f"Vdd{j} vdd{j} 0 DC {v:g}")
        for q in inputs:
            if q == p:
                nodes[q] = f"in{j}"
                lines.append(f"Vin{j} in{j} 0 PWL(0 0 {t1:g}n 0 {t1 + tr:.6g}n {v:g} {t2:g}n {v:g} "
                             f"{t2 + tr:.6g}n 0 {tstop:.6g}n 0)")
            else:
                nodes[q] = f"s{j}_{q}"
                lines.append(f"Vs{j}_{q} s{j}_{q} 0 DC {v * side[q]:g}")
        for q in outputs:
            nodes[q] = f"out{j}" if q == o else f"o{j}_{q}"
        lines.append(f"Cl{j} out{j} 0 {cl:g}p")
        lines.append(instance(cell, ports, j, nodes))
        saves += [f"v(in{j})", f"v(out{j})", f"i(Vdd{j})"]
    lines += [f".option reltol={RELTOL:g} method=gear",
              f".tran 10p {tstop:.6g}n 0 {tmax_ps:g}p",
              ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines), (t1 * 1e-9, t2 * 1e-9, w * 1e-9)


def leak_deck(cell, c, netlist, ports, inputs, outputs):
    v = c.vdd
    lines = [ng.header(c, f"APRON leakage {cell}"), f".include {netlist}"]
    states = list(product((0, 1), repeat=len(inputs)))
    saves = []
    for j, st in enumerate(states):
        nodes = {"VSS": "0", "VDD": f"vdd{j}"}
        lines.append(f"Vdd{j} vdd{j} 0 DC {v:g}")
        for q, b in zip(inputs, st):
            nodes[q] = f"s{j}_{q}"
            lines.append(f"Vs{j}_{q} s{j}_{q} 0 DC {v * b:g}")
        for q in outputs:
            nodes[q] = f"o{j}_{q}"
            saves.append(f"v(o{j}_{q})")
        lines.append(instance(cell, ports, j, nodes))
        saves.append(f"i(Vdd{j})")
    lines += [".op", ".save " + " ".join(saves), ".end", ""]
    return "\n".join(lines), states


# ---- jobs -----------------------------------------------------------------------

def run_tran(job):
    """One transient of an arc at one input transition, every load. job:
    (cell, corner, netlist, ports, inputs, outputs, arc, slew index, slew,
    loads, L, margin, run folder[, {"settle_ns", "tmax_ps"}])."""
    cell, c, netlist, ports, inputs, outputs, arc, si, slew, loads, L, margin, rdir = job[:13]
    opts = job[13] if len(job) > 13 else {}
    deck, (t1, t2, w) = tran_deck(cell, c, netlist, ports, inputs, outputs, arc, slew, loads, L, **opts)
    res = ng.simulate(deck, rdir, name="tran")
    raw = ng.read_raw(res.raw)
    t = ng.vec(raw, "time")
    v = c.vdd
    o, p, side, sense = arc
    out = []
    for j, cl in enumerate(loads):
        vin = ng.vec(raw, f"v(in{j})")
        vout = ng.vec(raw, f"v(out{j})")
        isup = -ng.vec(raw, f"i(vdd{j})")
        point = {}
        for edge, ts in (("in_rise", t1), ("in_fall", t2)):
            in_rising = edge == "in_rise"
            out_rising = in_rising if sense == "positive_unate" else not in_rising
            te = ts + w
            vend = ms.value_at(t, vout, te)
            target = v if out_rising else 0.0
            if abs(vend - target) > margin:
                raise GateError(f"{cell} {c.name} slew {slew} load {cl}: output at {vend:.3f} V, "
                                f"not within {margin} V of {target:g} V at the window end")
            d, tt = ms.edge_times(t, vin, vout, v, ts, te, in_rising, out_rising,
                                  L["delay_threshold_pct"], L["slew_lower_pct"], L["slew_upper_pct"])
            q_sup = ms.integral(t, isup, ts, te)
            i_end = ms.integral(t, isup, te - STATIC_NS * 1e-9, te) / (STATIC_NS * 1e-9)
            e = v * q_sup - v * i_end * w - (cl * 1e-12 * v * v if out_rising else 0.0)
            key = "rise" if out_rising else "fall"
            point[f"cell_{key}"] = d
            point[f"{key}_transition"] = tt
            point[f"{key}_power"] = e
        out.append(point)
    return (cell, c.name, arc[:2], si), out


def run_leak(job):
    cell, c, netlist, ports, inputs, outputs, fns, margin, rdir = job
    deck, states = leak_deck(cell, c, netlist, ports, inputs, outputs)
    res = ng.simulate(deck, rdir, name="leak")
    raw = ng.read_raw(res.raw)
    out = []
    for j, st in enumerate(states):
        vals = dict(zip(inputs, st))
        for q in outputs:
            want = lb.eval_function(fns[q], vals) * c.vdd
            got = float(ng.vec(raw, f"v(o{j}_{q})")[0])
            if abs(got - want) > margin:
                raise GateError(f"{cell} {c.name}: state {vals}: {q} at {got:.3f} V, expected {want:g} V")
        i = -float(ng.vec(raw, f"i(vdd{j})")[0])
        out.append((vals, c.vdd * resolved_current(i, leakage_floor(), f"{cell} {c.name} state {vals}")))
    return (cell, c.name), out


def leakage_floor():
    """spec [tolerance] leakage_floor_a: the least supply current (A) the
    operating point resolves."""
    t = spec()["tolerance"]
    if "leakage_floor_a" not in t:
        raise GateError("spec [tolerance] leakage_floor_a missing")
    f = float(t["leakage_floor_a"])
    if not f > 0:
        raise GateError(f"spec [tolerance] leakage_floor_a = {f:g} is not positive")
    return f


def resolved_current(i, floor, where):
    """A state's supply current as written: 0 when |i| is below the floor
    (the numerical residue of a bench whose devices all sit at zero bias);
    a current drawn from VDD (positive) otherwise. A current returned into
    VDD beyond the floor cannot be a leakage: GateError naming `where`."""
    if abs(i) < floor:
        return 0.0
    if i < 0:
        raise GateError(f"{where}: {-i:.3g} A flows back into VDD, beyond the leakage floor {floor:g} A")
    return i


def when_of(vals):
    return "&".join(q if b else f"!{q}" for q, b in vals.items())


# ---- Liberty writer --------------------------------------------------------------

def fmt(x):
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def fmt_list(xs):
    return ", ".join(fmt(x) for x in xs)


def table_text(kind, template, idx1, idx2, rows, ind):
    sp = " " * ind
    out = [f"{sp}{kind} ({template}) {{",
           f'{sp}  index_1 ("{fmt_list(idx1)}");',
           f'{sp}  index_2 ("{fmt_list(idx2)}");',
           f"{sp}  values ( \\"]
    for k, r in enumerate(rows):
        out.append(f'{sp}    "{fmt_list(r)}"' + (", \\" if k < len(rows) - 1 else " \\"))
    out += [f"{sp}  );", f"{sp}}}"]
    return out


def pg_pins(ind):
    sp = " " * ind
    return [f"{sp}pg_pin (VDD) {{", f"{sp}  pg_type : primary_power;", f'{sp}  voltage_name : "VDD";', f"{sp}}}",
            f"{sp}pg_pin (VSS) {{", f"{sp}  pg_type : primary_ground;", f'{sp}  voltage_name : "VSS";', f"{sp}}}"]


def ngspice_version():
    from common import run
    p = run(["ngspice", "-v"])
    m = re.search(r"ngspice-\S+", p.stdout or "")
    return m.group(0) if m else "ngspice"


def limits(L):
    """(max_transition_ns, max_capacitance_pf) of the specification's
    [liberty] (L). Each must equal the greatest index of its table
    (slew_index_ns, load_index_pf), and each index must increase strictly
    (Liberty table indices do); otherwise GateError."""
    out = []
    for key, idx in (("max_transition_ns", "slew_index_ns"), ("max_capacitance_pf", "load_index_pf")):
        if key not in L or idx not in L:
            raise GateError(f"spec [liberty] {key if key not in L else idx} missing")
        xs = [float(x) for x in L[idx]]
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise GateError(f"spec [liberty] {idx} {xs} does not increase strictly")
        g = greatest(xs)
        if float(L[key]) != g:
            raise GateError(f"spec [liberty] {key} = {L[key]:g} is not the greatest index of {idx} ({g:g}): "
                            f"a tool would extrapolate past the characterised range, or not use all of it")
        out.append(float(L[key]))
    return tuple(out)


def tie_cell_text(cell, d, u, max_cap):
    """The body of a tie cell after its area: the one state's leakage, the
    power pins, and the output pin with its constant function and the
    specification's max_capacitance; no timing or internal_power group (a
    tie output has no arc). Fails unless the data hold one output, no input
    and one leakage state."""
    pins = d["pins"]
    if len(pins) != 1 or pins[0][1] != "output":
        raise GateError(f"{cell}: a tie cell has one output and no input, the CDL gives {pins}")
    if len(d["leakage"]) != 1 or d["leakage"][0][0]:
        raise GateError(f"{cell}: a tie cell has one leakage state, the data hold {d['leakage']}")
    pin = pins[0][0]
    fn = d["functions"].get(pin)
    if fn is None or fn.strip() not in ("0", "1"):
        raise GateError(f"{cell}: pin {pin} has function {fn!r}, not the constant 0 or 1")
    pw = d["leakage"][0][1] / u["power"]
    o = [f"    cell_leakage_power : {fmt(pw)};"]
    o += pg_pins(4)
    o += ["    leakage_power () {", f"      value : {fmt(pw)};", '      related_pg_pin : "VDD";', "    }"]
    o += [f"    pin ({pin}) {{", "      direction : output;", '      related_power_pin : "VDD";',
          '      related_ground_pin : "VSS";', f'      function : "{fn.strip()}";',
          f"      max_capacitance : {fmt(max_cap)};", "    }"]
    return o


def write_liberty(path, c, s, data, sizes, ver):
    L = s["liberty"]
    lib = s["library"]
    u = units(s)
    slews, loads = L["slew_index_ns"], L["load_index_pf"]
    max_tran, max_cap = limits(L)
    name = c.library_name
    vdd = c.vdd
    o = []
    o += ["/*",
          f" * APRON cell library {name}: corner {c.name}, kit model section {c.model} of",
          f" * cornerMOShv.lib, VDD {vdd:g} V, {c.temp_c:g} C.",
          f" * Made by: {COMMAND}",
          " * From ngspice (" + ver + ") runs on the Magic-extracted netlists of tb_<cell>",
          " * (tap | cell | tap, capacitance only, model default pre_layout=1).",
          " * Method: flow/char/characterise.py (module docstring).",
          " * Tap and fill cells carry area and power pins only.",
          " * Tie cells: one output pin with the constant function of the specification",
          " * and its max_capacitance, no timing arc. Their one state's leakage is written",
          " * as cell_leakage_power and as one leakage_power group without `when`, with",
          " * related_pg_pin as the logic cells' groups (the kit's sg13g2_tiehi/tielo give",
          " * cell_leakage_power only). With the output unloaded their devices sit at zero",
          " * bias, and a supply current below the specification's leakage_floor_a is",
          " * written as 0.",
          *pincap.header_lines(L),
          *latch.header_text(latch.params(s), s["tolerance"]["output_level_margin_v"]),
          *(flop.header_text(flop.params(s), s["tolerance"]["output_level_margin_v"])
            if lib.get("flop_cells") else []),
          " */",
          f"library ({name}) {{",
          "  delay_model : table_lookup;",
          f"  capacitive_load_unit (1,{L['cap_unit'][1:].lower()});",
          '  current_unit : "1uA";',
          f'  leakage_power_unit : "{L["leakage_unit"]}";',
          '  pulling_resistance_unit : "1kohm";',
          f'  time_unit : "{L["time_unit"]}";',
          '  voltage_unit : "1V";',
          "  default_cell_leakage_power : 0;",
          "  default_fanout_load : 1;",
          "  default_inout_pin_cap : 0;",
          "  default_input_pin_cap : 0;",
          "  default_output_pin_cap : 0;",
          f"  default_max_transition : {fmt(max_tran)};",
          f"  default_max_capacitance : {fmt(max_cap)};"]
    for d in ("fall", "rise"):
        o.append(f"  input_threshold_pct_{d} : {L['delay_threshold_pct']:g};")
    for d in ("fall", "rise"):
        o.append(f"  output_threshold_pct_{d} : {L['delay_threshold_pct']:g};")
    for d in ("fall", "rise"):
        o.append(f"  slew_lower_threshold_pct_{d} : {L['slew_lower_pct']:g};")
    for d in ("fall", "rise"):
        o.append(f"  slew_upper_threshold_pct_{d} : {L['slew_upper_pct']:g};")
    o += ["  slew_derate_from_library : 1;",
          "  nom_process : 1;",
          f"  nom_temperature : {c.temp_c:g};",
          f"  nom_voltage : {vdd:g};",
          f"  voltage_map (VDD, {vdd:g});",
          "  voltage_map (VSS, 0);",
          f"  operating_conditions ({name}) {{",
          "    process : 1;",
          f"    temperature : {c.temp_c:g};",
          f"    voltage : {vdd:g};",
          "  }",
          f"  default_operating_conditions : {name};",
          f"  lu_table_template (delay_{len(slews)}x{len(loads)}) {{",
          "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{fmt_list(slews)}");',
          f'    index_2 ("{fmt_list(loads)}");',
          "  }",
          f"  power_lut_template (energy_{len(slews)}x{len(loads)}) {{",
          "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{fmt_list(slews)}");',
          f'    index_2 ("{fmt_list(loads)}");',
          "  }"]
    if lib.get("latch_cells"):
        o += latch.templates_text(latch.params(s))
    if lib.get("flop_cells"):
        o += flop.templates_text(flop.params(s))
    dt, et = f"delay_{len(slews)}x{len(loads)}", f"energy_{len(slews)}x{len(loads)}"
    tscale = u["time"]
    escale = u["cap"] * 1.0  # energy unit: capacitive_load_unit * (1 V)^2
    roles = cellinfo.roles(lib)
    for cell in cellinfo.liberty_cells(lib):
        if cell not in sizes:
            raise GateError(f"cell {cell} not in the LEF")
        w, h = sizes[cell]
        if abs(h - lib["row_height_um"]) > 1e-9:
            raise GateError(f"LEF height of {cell} is {h}, not the row height {lib['row_height_um']}")
        o.append(f"  cell ({cell}) {{")
        # the LEF's area in full (sizes are whole nm: six decimals are exact);
        # fmt's six significant digits rounded 493.5168 to 493.517
        o.append(f"    area : {round(w * h, 6):.12g};")
        if roles[cell] in ("tap", "fill"):
            o += ["    dont_touch : true;", "    dont_use : true;"]
            if roles[cell] == "fill":
                o.append("    is_filler_cell : true;")
            o += pg_pins(4)
            o.append("  }")
            continue
        if cell not in data or c.name not in data[cell]:
            raise GateError(f"{cell}: no characterisation data at corner {c.name}")
        d = data[cell][c.name]
        if roles[cell] == "tie":
            o += tie_cell_text(cell, d, u, max_cap)
            o.append("  }")
            continue
        if roles[cell] == "latch":
            o += latch.cell_text(cell, d, u, L, latch.params(s), max_tran, max_cap)
            o.append("  }")
            continue
        if roles[cell] == "flop":
            o += flop.cell_text(cell, d, u, L, flop.params(s), max_tran, max_cap)
            o.append("  }")
            continue
        leak = d["leakage"]
        o.append(f"    cell_leakage_power : {fmt(ms.mean(p for _, p in leak) / u['power'])};")
        o += pg_pins(4)
        for vals, pw in leak:
            o += ["    leakage_power () {", f"      value : {fmt(pw / u['power'])};",
                  f'      when : "{when_of(vals)}";', '      related_pg_pin : "VDD";', "    }"]
        for pin, dirn in d["pins"]:
            o.append(f"    pin ({pin}) {{")
            o.append(f"      direction : {dirn};")
            o += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
            if dirn == "input":
                o += latch.input_cap_text(pin, d["cap_states"][pin], u, max_tran)
            else:
                o += [f'      function : "{d["functions"][pin]}";',
                      f"      max_capacitance : {fmt(max_cap)};"]
                for (oo, p, side, sense), tabs in d["arcs"]:
                    if oo != pin:
                        continue
                    o += ["      timing () {", f'        related_pin : "{p}";',
                          f"        timing_sense : {sense};", "        timing_type : combinational;"]
                    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        rows = [[tabs[k][i][j] / tscale for j in range(len(loads))] for i in range(len(slews))]
                        o += table_text(k, dt, slews, loads, rows, 8)
                    o.append("      }")
                for (oo, p, side, sense), tabs in d["arcs"]:
                    if oo != pin:
                        continue
                    o += ["      internal_power () {", f'        related_pin : "{p}";',
                          '        related_pg_pin : "VDD";']
                    for k in ("rise_power", "fall_power"):
                        rows = [[tabs[k][i][j] / escale for j in range(len(loads))] for i in range(len(slews))]
                        o += table_text(k, et, slews, loads, rows, 8)
                    o.append("      }")
            o.append("    }")
        o.append("  }")
    o.append("}")
    text = "\n".join(o) + "\n"
    # the limits as written, read back: each equals the specification's
    probs = lb.limit_problems(lb.parse_text(text, what=f"Liberty {name} as written"), L)
    if probs:
        raise GateError(f"Liberty {name}: limits differ from the specification: " + "; ".join(probs[:4]))
    Path(path).write_text(text)


# ---- main ------------------------------------------------------------------------

def pin_roles(mod, cell, s):
    """(kind, pins) of a latch (mod latch) or flip-flop (mod flop) for
    flow/char/pincap.py: {"d", "g", "q"} or {"d", "ck", "rb", "q"}."""
    if mod is latch:
        d, g, q = latch.pins_of(cell, s)
        return "latch", {"d": d, "g": g, "q": q}
    d, ck, rb, q = flop.pins_of(cell, s)
    return "flop", {"d": d, "ck": ck, "rb": rb, "q": q}


def netlists(cells, pex_dir, rroot):
    import pex
    out = {}
    for cell in cells:
        top = f"tb_{cell}"
        if pex_dir:
            p = Path(pex_dir) / top / f"{top}_pex.spice"
            if not p.is_file():
                raise GateError(f"extracted netlist missing: {p}")
        else:
            p = pex.extract(top, outdir=rroot / "pex" / top)
        out[cell] = p.resolve()
    return out


def characterise(out_dir, jobs, corner_names=None, pex_dir=None, log=print, rundir=None):
    t_start = time.time()
    s = spec()
    L = s["liberty"]
    lib = s["library"]
    margin = s["tolerance"]["output_level_margin_v"]
    require_tool("ngspice")
    cs = ng.corners(characterised=True, names=corner_names)
    if not cs:
        raise GateError("no characterised corner selected")
    sizes = cellinfo.lef_sizes()
    fns = cellinfo.functions()
    rroot = Path(rundir) if rundir else run_dir("char")
    rroot.mkdir(parents=True, exist_ok=True)
    ties = list(lib.get("tie_cells", []))
    latches = list(lib.get("latch_cells", []))
    flops = list(lib.get("flop_cells", []))
    nets = netlists(list(lib["logic_cells"]) + ties + latches + flops, pex_dir, rroot)
    import pex
    tjobs, ljobs, info, cjobs, ckinds = [], [], {}, [], {}
    long_jobs, short_jobs = [], []
    flop_long, flop_short = [], []
    for mod, cells_, lj_all, sj_all in ((latch, latches, long_jobs, short_jobs), (flop, flops, flop_long, flop_short)):
        for cell in cells_:
            ports = pex.subckt_ports(nets[cell], f"tb_{cell}")
            want = set(mod.pins_of(cell, s)) | {"VDD", "VSS"}
            if set(ports) != want:
                raise GateError(f"tb_{cell}: extracted ports {ports}, expected {sorted(want)}")
            for c in cs:
                lj, sj = mod.jobs(cell, c, nets[cell], ports, L, margin, STATIC_NS,
                                  lambda i, where: resolved_current(i, leakage_floor(), where),
                                  rroot / mod.__name__, s)
                lj_all += lj
                sj_all += sj
            kind, pp = pin_roles(mod, cell, s)
            ckinds[cell] = (kind, pp)
            for c in cs:
                cjobs += pincap.jobs(cell, c, nets[cell], ports, kind, pp, [pp["q"]], L, margin, rroot / "pincap")
    for cell in ties:
        sp = cellinfo.signal_ports(cell)
        inputs = [p for p, d in sp if d == "input"]
        outputs = [p for p, d in sp if d == "output"]
        if inputs or len(outputs) != 1:
            raise GateError(f"{cell}: a tie cell has one output and no input, the CDL gives inputs {inputs}, "
                            f"outputs {outputs}")
        if sorted(fns[cell]) != outputs:
            raise GateError(f"{cell}: spec functions name {sorted(fns[cell])}, CDL outputs are {outputs}")
        ports = pex.subckt_ports(nets[cell], f"tb_{cell}")
        want = set(outputs + ["VDD", "VSS"])
        if set(ports) != want:
            raise GateError(f"tb_{cell}: extracted ports {ports}, expected {sorted(want)}")
        for c in cs:
            ljobs.append((cell, c, nets[cell], ports, inputs, outputs, fns[cell], margin,
                          rroot / c.name / cell / "leak"))
    for cell in lib["logic_cells"]:
        sp = cellinfo.signal_ports(cell)
        inputs = [p for p, d in sp if d == "input"]
        outputs = [p for p, d in sp if d == "output"]
        if sorted(fns[cell]) != sorted(outputs):
            raise GateError(f"{cell}: spec functions name {sorted(fns[cell])}, CDL outputs are {outputs}")
        for q in fns[cell].values():
            extra = set(lb.function_pins(q)) - set(inputs)
            if extra:
                raise GateError(f"{cell}: function {q} names {sorted(extra)}, not CDL inputs")
        ports = pex.subckt_ports(nets[cell], f"tb_{cell}")
        want = set(inputs + outputs + ["VDD", "VSS"])
        if set(ports) != want:
            raise GateError(f"tb_{cell}: extracted ports {ports}, expected {sorted(want)}")
        ar = arcs(cell, inputs, fns[cell])
        info[cell] = (sp, inputs, outputs, ar)
        ckinds[cell] = ("logic", {"inputs": inputs})
        for c in cs:
            cjobs += pincap.jobs(cell, c, nets[cell], ports, "logic", {"inputs": inputs}, outputs, L, margin,
                                 rroot / "pincap")
        for c in cs:
            for a in ar:
                for si, slew in enumerate(L["slew_index_ns"]):
                    rd = rroot / c.name / cell / f"{a[0]}_{a[1]}_s{si}"
                    tjobs.append((cell, c, nets[cell], ports, inputs, outputs, a, si, slew,
                                  L["load_index_pf"], L, margin, rd))
            ljobs.append((cell, c, nets[cell], ports, inputs, outputs, fns[cell], margin,
                          rroot / c.name / cell / "leak"))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        # the bisections first (the longest jobs), then everything else
        lfut = [ex.submit(fn, arg) for fn, arg in flop_long + long_jobs + flop_short + short_jobs]
        cfut = [ex.submit(pincap.run, j) for j in cjobs]
        tres = list(ex.map(run_tran, tjobs))
        lres = list(ex.map(run_leak, ljobs))
        latch_res = dict(f.result() for f in lfut)
        cap_res = dict(f.result() for f in cfut)
    data = {}
    for cell, (sp, inputs, outputs, ar) in info.items():
        for c in cs:
            d = {"pins": sp, "functions": fns[cell], "arcs": []}
            for a in ar:
                rows = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "rise_power", "fall_power")}
                for si in range(len(L["slew_index_ns"])):
                    pts = next(v for k, v in tres if k == (cell, c.name, a[:2], si))
                    for k in rows:
                        rows[k].append([pt[k] for pt in pts])
                d["arcs"].append((a, rows))
            d["leakage"] = next(v for k, v in lres if k == (cell, c.name))
            data.setdefault(cell, {})[c.name] = d
    for cell in ties:
        for c in cs:
            data.setdefault(cell, {})[c.name] = {
                "pins": cellinfo.signal_ports(cell), "functions": fns[cell],
                "leakage": next(v for k, v in lres if k == (cell, c.name))}
    for cell in latches:
        for c in cs:
            data.setdefault(cell, {})[c.name] = latch.collect(cell, c, latch_res, L, s)
    for cell in flops:
        for c in cs:
            data.setdefault(cell, {})[c.name] = flop.collect(cell, c, latch_res, L, s)
    for cell, (kind, pp) in ckinds.items():
        for c in cs:
            data[cell][c.name]["cap_states"] = pincap.collect(cap_res, cell, c.name, kind, pp)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ver = ngspice_version()
    written = []
    for c in cs:
        p = out_dir / Path(c.liberty).name
        write_liberty(p, c, s, data, sizes, ver)
        written.append(p)
    (rroot / "data.json").write_text(json.dumps(jsonable(data), indent=1, default=str))
    dt = time.time() - t_start
    nlatch = sum(1 + int(latch.params(s)["bisection_steps"]) for _ in long_jobs) + len(short_jobs)
    nflop = (sum(flop.bisection_runs(flop.params(s)) for _ in flop_long) + len(flop_short)) if flops else 0
    log(f"characterised {len(lib['logic_cells']) + len(ties) + len(latches) + len(flops)} cells x {len(cs)} corners: "
        f"{len(tjobs)} transient and {len(ljobs)} operating-point runs, {len(cjobs)} pin-capacitance runs, "
        f"{nlatch} latch runs "
        f"({len(long_jobs)} bisections) and {nflop} flip-flop runs ({len(flop_long)} bisections), on {jobs} "
        f"workers in {dt:.1f} s")
    return {"files": written, "data": data, "seconds": dt, "corners": cs, "sizes": sizes, "ngspice": ver,
            "runs": len(tjobs) + len(ljobs) + len(cjobs) + nlatch + nflop}


def jsonable(x):
    """x with every dict key as text (the latches' constraint points are tuples)."""
    if isinstance(x, dict):
        return {str(k): jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [jsonable(v) for v in x]
    return x


def default_jobs():
    """Parallel ngspice runs: common.jobs() ($APRON_JOBS, else the cores)."""
    import common
    return common.jobs()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(ROOT / "build" / "lib"))
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--corners", default=None)
    ap.add_argument("--pex", default=None)
    a = ap.parse_args()
    jobs = a.jobs or default_jobs()
    names = a.corners.split(",") if a.corners else None
    r = characterise(a.out, jobs, names, a.pex)
    return True, "wrote " + " ".join(str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p) for p in r["files"])


if __name__ == "__main__":
    main_wrapper("characterise", main)
