# ----------------------------------------------------------------------------
# logic.py : Icarus logic bench and reset test of sunchill_ctrl
# ----------------------------------------------------------------------------
"""Print bench_errors and reset_unknowns from the Icarus benches.

Runs in $SIGNOFF_DIR, or in the folder given as the only argument.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

DESIGN = ["model/sunchill_model.sv", "rtl/sunchill_ctrl.sv"]
HARNESS = ["tb/sunchill_harness.sv", "tb/conversion_reference.sv"]

# top, its own sources, the figure that it prints
RUNS = [
    ("sunchill_tb",          ["tb/sunchill_tb.sv"] + HARNESS,          "bench_errors"),
    ("sunchill_overflow_tb", ["tb/sunchill_overflow_tb.sv"] + HARNESS, "bench_errors"),
    ("sunchill_reset_tb",    ["tb/sunchill_reset_tb.sv"],              "reset_unknowns"),
]


class BenchError(Exception):
    pass


def run_logged(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")


def figure(log, name):
    """The one value printed as 'name = N' in a log."""
    text = Path(log).read_text()
    values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{log} holds {len(values)} lines '{name} = N', not one")
    return int(values[0])


def run_bench(work, top, sources, name):
    executable = work / f"{top}.vvp"
    files = [str(ROOT / path) for path in sources + DESIGN]
    run_logged(["iverilog", "-g2012", "-Wall", "-o", str(executable), "-s", top] + files,
               work / f"{top}.compile.log")
    run_logged(["vvp", "-n", str(executable)], work / f"{top}.log")
    return figure(work / f"{top}.log", name)


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    work.mkdir(parents=True, exist_ok=True)

    totals = {}
    try:
        for top, sources, name in RUNS:
            value = run_bench(work, top, sources, name)
            print(f"{top}: {name} = {value}", file=sys.stderr)
            totals[name] = totals.get(name, 0) + value
    except (BenchError, OSError) as error:
        print(error, file=sys.stderr)
        return 1

    print(f"bench_errors = {totals['bench_errors']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
