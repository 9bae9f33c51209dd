#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_branches.py : supply current of the analog loop by branch
# ----------------------------------------------------------------------------
"""Average supply current of sunchill_osc by block and of ptat_core by branch.

One settled whole-loop transient of the schematic netlists at tt, outside
signoff, in build/power_branches. Run it with `make power-branches`.
"""

import os
import re
import resource
import sys
import textwrap
from pathlib import Path

import numpy as np

from loop_run import ROOT, RunError, run_deck

sys.path.insert(0, str(ROOT))

from sunchill import period  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

CELLS         = ("ptat_core", "timing_cap", "comparator", "oneshot")
SUPPLIED      = ("ptat_core", "comparator", "oneshot")
VDD_V         = 1.8
TEMP_C        = 27.0
VREF_V        = 0.4
SUPPLY_RAMP_S = 10e-6
SETTLE_S      = 1.2e-3
PERIODS       = 8
STORE_FROM_S  = 1.1e-3
SPAN_S        = 1.7e-3
RUN           = "make power-branches"

# The branch currents are conduction currents only, so their sum falls short
# of the sensed current by whatever charge the core's nodes gain over the
# window. Both are averaged over whole periods of a settled loop, where that
# charge is close to nil.
RESIDUAL_LIMIT_NA   = 0.01
SETTLED_PERIOD_FRAC = 1e-3

# ----------------------------------------------------------------------------
# Branches of ptat_core
# ----------------------------------------------------------------------------

# Every device of ptat_core with a pin on VDD, grouped under the section
# titles of xschem/ptat_core.sch. The start-up injector M24 has no VDD pin,
# and its current reaches VDD through branch B (M6, M8), where VPM sits.
BRANCHES = (
    ("core_branch_a",  "Core, branch A",    ("XM5A", "XM5B", "XM7")),
    ("core_branch_b",  "Core, branch B",    ("XM6A", "XM6B", "XM8")),
    ("cascode_bias",   "Cascode bias legs", ("XM9", "XM14", "XM15")),
    ("vbp_bias",       "VBP bias leg",      ("XM23",)),
    ("startup",        "Start-up leg",      ("XM30", "XM31", "XM32", "XM33", "XM34", "XM42", "XM44", "XM46")),
    ("enable",         "Enable",            ("XM37", "XM39", "XM41")),
    ("output_mirror",  "Output mirror",     ("XM16A", "XM16B", "XM17")),
)
INJECTOR = "XM24"

BUDGET = {
    "core_branch_a": "20 nA for the core's two branches",
    "core_branch_b": "20 nA for the core's two branches",
    "cascode_bias":  "10 nA",
    "vbp_bias":      "10 nA",
    "startup":       "≤ 0.01 nA after start",
    "enable":        "leakage only with EN high",
    "output_mirror": "10 nA",
    "comparator":    "40 nA, two stages of 2·I0",
    "oneshot":       "≤ 15 nA, with the comparator edge's crowbar current",
    "control":       "≤ 20 nA during a conversion",
    "total":         "≈ 125 nA with the control logic",
}

# nominal budget lines, and the bounds that the one-shot and start-up rows must hold
NOMINAL_NA = {"core": 20.0, "cascode_bias": 10.0, "vbp_bias": 10.0, "output_mirror": 10.0,
              "comparator": 40.0}
BOUND_NA   = {"startup": 0.01, "oneshot": 15.0}

PINS = {
    "sky130_fd_pr__pfet_01v8":    ("d", "g", "s", "b"),
    "sky130_fd_pr__nfet_01v8":    ("d", "g", "s", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
    "sky130_fd_pr__res_high_po":  ("r0", "r1", "b"),
}

PFET_QUANTITIES = ("id", "ibd", "ibs", "isub")

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DECK = """\
* SUNCHILL analog loop, supply current by block and branch
.lib {pdk}/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
.temp {temp_c}

.param vdd = {vdd}
.param vref = {vref}
.param supply_ramp = {ramp}
{options}

* supply ramp through the pad resistance of the loop fixture
vsupply vsource 0 pwl(0 0 {{supply_ramp}} {{vdd}})
rsupply vsource vdd {pad_ohm}

* one sense source in the supply of each block
{senses}

* bench reference through its source impedance
vref vref_source 0 {{vref}}
rref vref_source vref 100k
cref vref 0 1p

* the four blocks as sunchill_osc connects them
{instances}
cosc osc 0 5f

.control
set num_threads=1
save v(osc) i(vsupply) {sense_saves}
{probe_saves}
tran 20n {span} {store_from} 50n
wrdata {wave} v(osc) i(vsupply) {sense_saves} {probe_saves_flat}
quit
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def statements(text):
    """SPICE lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def devices(netlist_text, cell):
    """Instances of cell as {name: (model, {pin: node})}, from its xschem netlist."""
    inside, found = False, {}
    for line in statements(netlist_text):
        words = re.sub(r"'[^']*'", "''", line).split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word)
        model = positional[-1]
        if model not in PINS:
            raise BenchError(f"{cell}: {words[0]} is a {model}, which this bench cannot probe")
        nodes = positional[:-1]
        if len(nodes) != len(PINS[model]):
            raise BenchError(f"{cell}: {words[0]} has {len(nodes)} nodes, {model} takes {len(PINS[model])}")
        found[words[0].upper()] = (model, dict(zip(PINS[model], nodes)))
    if not found:
        raise BenchError(f"no devices of {cell} in its netlist")
    return found


def loop_instances():
    """The x lines of sunchill_osc, as {block: words}."""
    text = (ROOT / "spice" / "sunchill_osc.spice").read_text()
    found, inside = {}, False
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "sunchill_osc":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            found[words[-1]] = words
    if sorted(found) != sorted(CELLS):
        raise BenchError(f"sunchill_osc holds {sorted(found)}, {sorted(CELLS)} expected")
    return found


def fixture():
    """Pad resistance and simulator options of the loop fixture."""
    text = (ROOT / "benches" / "loop_fixture.spice").read_text()
    pad = re.search(r"^rsupply\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M)
    options = re.search(r"^\.options .*$", text, re.M)
    if pad is None or options is None:
        raise BenchError("loop_fixture.spice: no rsupply or .options line")
    return pad.group(1), options.group(0)


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

def inner_device(instance, model):
    prefix = {"sky130_fd_pr__cap_mim_m3_1": "c", "sky130_fd_pr__pfet_01v8": "m",
              "sky130_fd_pr__nfet_01v8": "m"}[model]
    inner = "c1" if prefix == "c" else f"m{model}"
    return f"{prefix}.xcore.{instance.lower()}.{inner}"


def probes(core):
    """Probe vectors of every ptat_core device on VDD, and of the injector."""
    vectors = []
    for _, _, members in BRANCHES:
        for instance in members:
            model, _ = core[instance]
            if model == "sky130_fd_pr__cap_mim_m3_1":
                vectors.append(f"@{inner_device(instance, model)}[i]")
            else:
                vectors += [f"@{inner_device(instance, model)}[{q}]" for q in PFET_QUANTITIES]
    vectors.append(f"@{inner_device(INJECTOR, core[INJECTOR][0])}[id]")
    return vectors


def supply_current(instance, model, pins, column):
    """Current that instance draws from VDD, one value per time point.

    pfet terminal currents into the device, from ngspice's BSIM4 figures:
    source id + ibs, bulk isub - ibd - ibs, drain ibd - id - isub. The gate
    draws nothing because igcmod and igbmod are 0 in the kit's cards. The
    MIM capacitor's [i] flows from c0 to c1.
    """
    on_vdd = [pin for pin, node in pins.items() if node == "VDD"]
    if model == "sky130_fd_pr__cap_mim_m3_1":
        current = column(f"@{inner_device(instance, model)}[i]")
        return sum({"c0": current, "c1": -current}[pin] for pin in on_vdd)
    if model != "sky130_fd_pr__pfet_01v8":
        raise BenchError(f"{instance}: a {model} on VDD, which this bench cannot split")

    value = {q: column(f"@{inner_device(instance, model)}[{q}]") for q in PFET_QUANTITIES}
    into = {
        "d": value["ibd"] - value["id"] - value["isub"],
        "g": np.zeros_like(value["id"]),
        "s": value["id"] + value["ibs"],
        "b": value["isub"] - value["ibd"] - value["ibs"],
    }
    return sum(into[pin] for pin in on_vdd)


def check_branches(core):
    """Every device on VDD in exactly one branch, and nothing else listed."""
    listed = [instance for _, _, members in BRANCHES for instance in members]
    on_vdd = sorted(name for name, (_, pins) in core.items() if "VDD" in pins.values())
    if len(set(listed)) != len(listed):
        raise BenchError("a device stands in two branches")
    if sorted(listed) != on_vdd:
        missing = sorted(set(on_vdd) - set(listed))
        extra = sorted(set(listed) - set(on_vdd))
        raise BenchError(f"branches of ptat_core out of step with its netlist: "
                         f"on VDD but in no branch {missing}, listed but not on VDD {extra}")
    if INJECTOR not in core:
        raise BenchError(f"no {INJECTOR} in ptat_core")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(work):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    try:
        cells = {cell: (ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS}
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename}: missing, run make netlists") from None
    netlist = work / "cells.spice"
    netlist.write_text("".join(cells.values()))

    core = devices(cells["ptat_core"], "ptat_core")
    check_branches(core)
    pad_ohm, options = fixture()

    # each supplied block gets its own VDD node behind a 0 V source
    senses, instances = [], []
    for cell, words in loop_instances().items():
        rename = {"VSS": "0"}
        if cell in SUPPLIED:
            rename["VDD"] = f"vdd_{cell}"
            senses.append(f"vsense_{cell} vdd vdd_{cell} 0")
        elif "VDD" in words:
            raise BenchError(f"{cell} has a VDD pin but no sense source")
        instances.append(" ".join([words[0]] + [rename.get(node, node.lower()) for node in words[1:-1]]
                                  + [words[-1]]))
    sense_vectors = [f"i(vsense_{cell})" for cell in SUPPLIED]
    probe_vectors = probes(core)

    wave = work / "currents.txt"
    wave.unlink(missing_ok=True)
    text = DECK.format(pdk=pdk, netlist=netlist, temp_c=TEMP_C, vdd=VDD_V, vref=VREF_V,
                       ramp=SUPPLY_RAMP_S, options=options, pad_ohm=pad_ohm,
                       senses="\n".join(senses), instances="\n".join(instances),
                       sense_saves=" ".join(sense_vectors),
                       probe_saves="\n".join(f"save {vector}" for vector in probe_vectors),
                       probe_saves_flat=" ".join(probe_vectors),
                       span=SPAN_S, store_from=STORE_FROM_S, wave=wave.name)
    try:
        run_deck(work, text, TEMP_C, spiceinit=SPICEINIT, name="power_branches")
    except RunError as error:
        raise BenchError(str(error)) from None

    names = ["v(osc)", "i(vsupply)"] + sense_vectors + probe_vectors
    try:
        time, traces = period.read_wrdata(wave, columns=len(names))
        period.check_span(time, SPAN_S)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return core, time, dict(zip(names, traces.T))


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def window(time, osc):
    """Start and end of PERIODS whole periods from the first rising OSC edge after SETTLE_S."""
    edges = period.crossings(time, osc, VDD_V / 2, edge="rising")
    edges = edges[edges >= SETTLE_S]
    if edges.size < PERIODS + 1:
        raise BenchError(f"{edges.size} rising OSC edges after {SETTLE_S * 1e3:.2f} ms, "
                         f"{PERIODS + 1} needed")
    intervals = np.diff(edges[:PERIODS + 1])
    half = PERIODS // 2
    drift = abs(intervals[half:].mean() - intervals[:half].mean()) / intervals.mean()
    if drift > SETTLED_PERIOD_FRAC:
        raise BenchError(f"loop not settled: the period moves by {drift:.2e} within the window")
    return edges[0], edges[PERIODS], intervals.mean()


def average(time, value, start, end):
    """Mean of value from start to end, trapezoidal over the simulator's own points."""
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (end - start))


def figures(core, time, vectors):
    start, end, period_s = window(time, vectors["v(osc)"])

    def column(name):
        if name not in vectors:
            raise BenchError(f"no vector {name} in the run")
        return vectors[name]

    result = {"period_us": period_s * 1e6, "window_start_ms": start * 1e3, "window_end_ms": end * 1e3}
    branch_sum = 0.0
    per_device = {}
    for key, _, members in BRANCHES:
        total = 0.0
        for instance in members:
            model, pins = core[instance]
            current = average(time, supply_current(instance, model, pins, column), start, end) * 1e9
            per_device[instance] = current
            total += current
        result[f"{key}_na"] = total
        branch_sum += total

    for cell in SUPPLIED:
        result[f"{cell}_na"] = average(time, vectors[f"i(vsense_{cell})"], start, end) * 1e9
    result["residual_na"] = result["ptat_core_na"] - branch_sum
    result["residual_pct"] = result["residual_na"] / result["ptat_core_na"] * 100.0

    injector = f"@{inner_device(INJECTOR, core[INJECTOR][0])}[id]"
    result["startup_injector_na"] = average(time, vectors[injector], start, end) * 1e9

    result["total_na"] = -average(time, vectors["i(vsupply)"], start, end) * 1e9
    result["total_uw"] = result["total_na"] * 1e-9 * VDD_V * 1e6
    blocks = sum(result[f"{cell}_na"] for cell in SUPPLIED)
    if abs(result["total_na"] - blocks) > RESIDUAL_LIMIT_NA:
        raise BenchError(f"pad current {result['total_na']:.4f} nA against {blocks:.4f} nA in the blocks")
    return result, per_device


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([line(header), rule] + [line(row) for row in rows])


def summary(result, per_device):
    total = result["total_na"]

    def share(current):
        return f"{current / total * 100.0:.1f} %"

    rows = [(label, "ptat_core", f"{result[key + '_na']:.3f}", share(result[key + "_na"]), BUDGET[key])
            for key, label, _ in BRANCHES]
    rows += [
        ("Comparator, both stages", "comparator", f"{result['comparator_na']:.3f}",
         share(result["comparator_na"]), BUDGET["comparator"]),
        ("One-shot", "oneshot", f"{result['oneshot_na']:.3f}", share(result["oneshot_na"]), BUDGET["oneshot"]),
        ("Control logic", "sunchill_ctrl", "not in this bench", "", BUDGET["control"]),
        ("Total, analog loop", "sunchill_osc", f"{total:.3f}", "100.0 %", BUDGET["total"]),
    ]
    current = dict(result, core_na=result["core_branch_a_na"] + result["core_branch_b_na"])
    deviation = max(abs(current[f"{key}_na"] / budget - 1.0)
                    for key, budget in NOMINAL_NA.items() if key != "comparator")
    comparison = (f"The core, cascode bias, VBP and output mirror rows lie within "
                  f"{deviation * 100.0:.1f} % of their budget lines, the comparator draws "
                  f"{current['comparator_na'] / NOMINAL_NA['comparator'] * 100.0:.0f} % of its "
                  f"{NOMINAL_NA['comparator']:.0f} nA and the one-shot "
                  f"{current['oneshot_na'] / BOUND_NA['oneshot'] * 100.0:.0f} % of its bound of "
                  f"{BOUND_NA['oneshot']:.0f} nA.")
    if current["startup_na"] > BOUND_NA["startup"]:
        comparison += (f" The start-up leg exceeds its bound of {BOUND_NA['startup']} nA, because "
                       f"its level detector keeps the sense mirror M30, M31 running at "
                       f"{per_device['XM30'] + per_device['XM31']:.3f} nA and the leaker M44 at "
                       f"{per_device['XM44']:.3f} nA for as long as the core "
                       f"runs. The injector M24, which the bound describes, draws "
                       f"{result['startup_injector_na']:.5f} nA (Section 2).")
    if current["oneshot_na"] > BOUND_NA["oneshot"]:
        comparison += f" The one-shot exceeds its bound of {BOUND_NA['oneshot']:.0f} nA."

    devices_rows = [(instance, label, f"{per_device[instance]:.4f}")
                    for _, label, members in BRANCHES for instance in members]

    text = f"""\
SUNCHILL supply current by branch
=================================

The figures below come from the schematic netlists of ptat_core, timing_cap,
comparator and oneshot (build/xschem) at tt, with the kit's typical models,
{VDD_V} V and {TEMP_C:.0f} C, and were made by `{RUN}` (benches/power_branches.py).
The loop is powered up by a {SUPPLY_RAMP_S * 1e6:.0f} us supply ramp through the loop fixture's
pad resistance, and every current is averaged over {PERIODS} whole oscillator
periods from {result['window_start_ms']:.4f} ms to {result['window_end_ms']:.4f} ms, a period of {result['period_us']:.3f} us.

1. Branches
-----------

The average current of each branch is given below, with its share of the
total and the budget line of SUNCHILL architecture, Section 4.

{table(("Branch", "Block", "Current (nA)", "Share", "Budget"), rows)}

{comparison}

The total is {total:.3f} nA, or {result['total_uw']:.4f} uW at {VDD_V} V, for the analog loop only.
The control logic is not in this bench, and the budget's total of about
125 nA includes up to 20 nA for it. timing_cap has no supply pin, and the
output mirror's current reaches ground through C0 and its reset switch.

2. Method
---------

Each of ptat_core, comparator and oneshot takes its supply through its own
0 V sense source from one node behind the pad resistance, and the block
figures are the averages of those sources. Inside ptat_core every device
with a pin on VDD is assigned to a branch by the section titles of its
schematic, and its current from VDD is taken from the simulator's device
figures (drain current, junction currents and substrate current). The sensed
ptat_core current less the sum of its branches is {result['residual_na']:+.5f} nA
({result['residual_pct']:+.4f} %), against an allowed {RESIDUAL_LIMIT_NA} nA either way. This residual
holds the charge that the core's nodes gain over the window and the
gate-induced leakage that the sum leaves out.

The start-up injector M24 draws {result['startup_injector_na']:.5f} nA from VPM. This current is part
of branch B above, since VPM is fed through M6 and M8. The start-up leg's own
supply current is that of its sense mirror M30, M31, of the leakers M32 and
M44 and of the gates' pull-ups. The sense copy M29 returns its current through R0 and the sense
copy M28 through VSS, so both are counted in M30 and M31.

The current of each device on VDD is given below.

{table(("Device", "Branch", "Current (nA)"), devices_rows)}
"""
    return reflow(text)


def reflow(text):
    """Fill the paragraphs again after the figures went in, leaving tables and titles."""
    blocks = []
    for block in text.strip().split("\n\n"):
        lines = block.split("\n")
        if lines[0].startswith("|") or (len(lines) > 1 and set(lines[1]) <= set("=-")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(lines), width=78))
    return "\n\n".join(blocks) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = ROOT / "build" / "power_branches"
    work.mkdir(parents=True, exist_ok=True)
    (work / "summary.txt").unlink(missing_ok=True)
    print(f"supply current by branch, schematic netlists at tt, {RUN}, in {work}", flush=True)

    try:
        core, time, vectors = simulate(work)
        result, per_device = figures(core, time, vectors)
    except BenchError as error:
        print(f"power-branches: {error}", file=sys.stderr)
        return 1

    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = cpu_s.ru_utime + cpu_s.ru_stime
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    (work / "summary.txt").write_text(summary(result, per_device))
    print(f"summary in {work / 'summary.txt'}")

    if abs(result["residual_na"]) > RESIDUAL_LIMIT_NA:
        print(f"power-branches: branches of ptat_core miss its sensed current by "
              f"{result['residual_na']:.5f} nA", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
