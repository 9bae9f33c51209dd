# ----------------------------------------------------------------------------
# loop_run.py : settled whole-loop runs for command benches
# ----------------------------------------------------------------------------
"""One ngspice run of the whole loop at a set temperature and supply.

Each run starts from a 10 us supply edge and is repeated with a longer span,
a fixed number of times at most, until two consecutive windows of periods
agree to 0.01%. Gear integration and tight tolerances are needed for that,
since trapezoidal steps at the reset edges wander the period by 0.05%.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sunchill import period  # noqa: E402

SPANS_S   = (1.8e-3, 2.7e-3, 4.0e-3)
WINDOW    = 8
TOLERANCE = 1e-4

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DECK = """\
* SUNCHILL whole loop at {temp_c} C, {vdd} V
.include {header}
.include {netlist}
.include {root}/spice/sunchill_osc.spice
.temp {temp_c}

* supply ramp and loop fixture, after the header so that these values win
.param vdd = {vdd}
.param vref = {vref}
.param supply_ramp = 10u
.include {root}/benches/loop_fixture.spice

.control
set num_threads=1
save v(osc)
tran 20n {span} 0 50n
wrdata {wave} v(osc)
quit
.endc
.end
"""


class RunError(RuntimeError):
    pass


def run_deck(folder, text, temp_c, spiceinit=SPICEINIT, name="loop", judged=None):
    """Write the deck into folder, run ngspice there and return its log.

    The run fails unless ngspice exits cleanly at temp_c, since the header's
    corner temperature would otherwise win over the deck's own. Error lines
    that match the pattern judged are left to the caller, which must judge
    them itself.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    log_text = log.read_text(errors="replace")

    match = re.search(r"Doing analysis at TEMP = ([-0-9.eE+]+)", log_text)
    errors = [line for line in log_text.splitlines() if re.match(r"\s*Error", line, re.I)
              and not (judged and re.fullmatch(judged, line.strip()))]
    if status != 0 or match is None or errors:
        raise RunError(f"ngspice failed in {folder} (exit {status})")
    if abs(float(match.group(1)) - temp_c) > 1e-6:
        raise RunError(f"{folder}: ran at {match.group(1)} C, not {temp_c} C")
    return log_text


def _simulate(folder, temp_c, vdd, span, header, netlist, vref):
    wave = folder / "osc.txt"
    wave.unlink(missing_ok=True)
    run_deck(folder, DECK.format(temp_c=temp_c, vdd=vdd, span=span, wave=wave.name, root=ROOT,
                                 header=header, netlist=netlist, vref=vref), temp_c)

    try:
        time, traces = period.read_wrdata(wave, columns=1)
        period.check_span(time, span)
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from None
    return period.crossings(time, traces[:, 0], vdd / 2, edge="rising")


def settled_frequency(name, temp_c, vdd, work=None, header=None, netlist=None, vref=None):
    """Frequency in Hz of the loop once its period has settled to 0.01%.

    The folder, model header, cell netlist and VREF default to those that
    signoff gives a command bench.
    """
    folder = Path(work or os.environ["SIGNOFF_DIR"]) / name
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    vref = vref if vref is not None else float(os.environ["SIGNOFF_VREF"])
    for span in SPANS_S:
        edges = _simulate(folder, temp_c, vdd, span, header, netlist, vref)
        intervals = edges[1:] - edges[:-1]
        if len(intervals) >= 2 * WINDOW and period.settled(
                intervals, tolerance=TOLERANCE, windows=2, window_length=WINDOW):
            return 1.0 / intervals[-WINDOW:].mean()
    raise RunError(f"{name}: period not settled to {TOLERANCE:.0e} in {SPANS_S[-1]} s")
