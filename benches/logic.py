# ----------------------------------------------------------------------------
# logic.py : Icarus logic bench, reset test and crossings of sunchill_ctrl
# ----------------------------------------------------------------------------
"""Print bench_errors and reset_unknowns of the control's RTL and routed netlist.

Runs in $SIGNOFF_DIR, or in the folder given as the first argument.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
CELL_MODELS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
GATE_NETLIST = ROOT / "build" / "flow" / "sunchill_ctrl.v"

MODEL = ["model/sunchill_model.sv"]
HARNESS = ["tb/sunchill_harness.sv"]

# The routed netlist runs on the kit's functional cell models with a unit
# delay, so that the ripple stages keep their order. Only the RTL names the
# request net that the harness reads the window from.
VIEWS = {
    "rtl":  {"sources": [ROOT / "rtl" / "sunchill_ctrl.sv"],
             "defines": ["-DWINDOW_NET=model.ctrl.request"]},
    "gate": {"sources": [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"],
             "defines": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]},
}

# name, top, its own sources, parameters, the figure that it prints
RUNS = [
    ("nominal",   "sunchill_tb",          ["tb/sunchill_tb.sv"] + HARNESS,          [],                      "bench_errors"),
    ("range_low", "sunchill_range_tb",    ["tb/sunchill_range_tb.sv"] + HARNESS,    ["I0_REF=4.1784e-9"],   "bench_errors"),
    ("range_top", "sunchill_range_tb",    ["tb/sunchill_range_tb.sv"] + HARNESS,    ["I0_REF=86.875e-9"],   "bench_errors"),
    ("window",    "sunchill_window_tb",   ["tb/sunchill_window_tb.sv"] + HARNESS,   [],                      "bench_errors"),
    ("overflow",  "sunchill_overflow_tb", ["tb/sunchill_overflow_tb.sv"] + HARNESS, [],                      "bench_errors"),
    ("reset",     "sunchill_reset_tb",    ["tb/sunchill_reset_tb.sv"],              [],                      "reset_unknowns"),
]


class BenchError(Exception):
    pass


def run_logged(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")


def figure(log, name):
    """The one value printed as 'name = N' in a log."""
    text = Path(log).read_text()
    values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{log} holds {len(values)} lines '{name} = N', not one")
    return int(values[0])


def run_bench(work, view, netlist, name, top, sources, parameters, figure_name):
    stem = f"{view}_{name}"
    executable = work / f"{stem}.vvp"
    design = VIEWS[view]["sources"] + ([netlist] if view == "gate" else [])
    for path in design:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    command = (["iverilog", "-g2012", "-Wall", "-o", str(executable), "-s", top]
               + VIEWS[view]["defines"]
               + [f"-P{top}.{parameter}" for parameter in parameters]
               + [str(ROOT / path) for path in sources + MODEL] + [str(path) for path in design])
    run_logged(command, work / f"{stem}.compile.log")
    run_logged(["vvp", "-n", str(executable)], work / f"{stem}.log")
    return figure(work / f"{stem}.log", figure_name)


def crossing_errors(work, netlist):
    log = work / "crossings.log"
    run_logged([sys.executable, "-m", "sunchill.crossings", str(netlist),
                "--clock", "CLK_REF", "--clock", "OSC"], log,
               os.environ | {"PYTHONPATH": str(ROOT)})
    return figure(log, "crossing_errors")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", default=str(GATE_NETLIST), help="routed gate-level netlist")
    options = parser.parse_args(argv[1:])
    if not options.folder:
        print("no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    work = Path(options.folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = Path(options.netlist).resolve()

    totals = {"bench_errors": 0, "reset_unknowns": 0}
    figures = {}
    try:
        for view in VIEWS:
            for name, top, sources, parameters, figure_name in RUNS:
                value = run_bench(work, view, netlist, name, top, sources, parameters, figure_name)
                figures[f"{view}_{name}_{figure_name}"] = value
                totals[figure_name] += value
        figures["crossing_errors"] = crossing_errors(work, netlist)
        totals["bench_errors"] += figures["crossing_errors"]
    except (BenchError, OSError) as error:
        print(error, file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"bench_errors = {totals['bench_errors']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
