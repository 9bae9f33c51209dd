# ----------------------------------------------------------------------------
# divider_cells.py : the control's reset synchroniser and divide-by-4 alone,
#                    as the kit's standard cells, on three kinds of clock
# ----------------------------------------------------------------------------
"""Run the OSC-domain front of sunchill_ctrl as transistors on three clocks.

The standard-cell conversion fails because flops of the OSC domain change
state between clock edges (design notes, Section 6.1). This bench holds the
smallest circuit that shows it: the two-flop reset synchroniser and the
divide-by-4 of the control (four dfrtp_1, one dfrtn_1 and two inv_1, wired as
the gate-level netlist wires them), clocked by

- pulse: a PULSE source, whose edges are breakpoints;
- tanh: the same pulse train with tanh edges and no breakpoint;
- loop: OSC of the analog loop (sunchill_osc).

Each clock runs under the gear and the trapezoidal method. For each run it
prints the falls of the synchroniser's output after it has risen (none is
right) and the edge error of the second divider stage against the OSC rises
that follow reset (zero is right). It runs outside CI (`make divider-cells`).
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from loop_run import ROOT, RunError, run_deck
from whole import CELLS_DIR

sys.path.insert(0, str(ROOT))

from sunchill import period  # noqa: E402

CELLS     = CELLS_DIR / "spice" / "sky130_fd_sc_hd.spice"
STOP_S    = 1.1e-3
RESET_S   = 200e-6
PERIOD_S  = 44.2e-6     # about the loop's period at tt
WIDTH_S   = 232e-9      # about the one-shot's pulse at tt
METHODS   = {"gear": "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu",
             "trap": "method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 klu"}

CLOCKS = {
    "pulse": ("vosc osc 0 pulse(0 {vdd} 203u 200p 200p %g %g)" % (WIDTH_S, PERIOD_S), "500n"),
    # the largest step is held to 20 ns, or the run would step over a pulse
    "tanh": ("bosc osc 0 V = (time > 150u ? 1 : 0)*{vdd}/2*("
             "tanh((time - 203u - {per}*floor((time - 203u + 100n)/{per}))/0.1n) - "
             "tanh((time - 203u - {wid} - {per}*floor((time - 203u + 100n)/{per}))/0.1n))"
             .replace("{per}", "%g" % PERIOD_S).replace("{wid}", "%g" % WIDTH_S), "20n"),
    "loop": ("xosc vdd 0 vref osc sunchill_osc", "500n"),
}

DECK = """\
* sunchill_ctrl reset synchroniser and divide-by-4, {clock} clock, {method}
.include {header}
.include {netlist}
.include {cells}
.include {root}/spice/sunchill_osc.spice
.temp {temp_c}
.options {options}

vsupply vsource 0 pwl(0 0 100u {vdd})
rsupply vsource vdd 10
vref vref_source 0 {vref}
rref vref_source vref 100k
cref vref 0 1p
brst rst_source 0 V = {vdd}/2*(1 + tanh((time - {reset})/4.55n))
rrst rst_source rst_n 1k
{source}
cosc osc 0 5f

* as the gate-level netlist wires them: osc_reset_sync0, osc_reset_sync1,
* osc_div0 (rising OSC) and osc_div1 (falling osc_div0)
xs0 osc vdd rst_n 0 0 vdd vdd s0 sky130_fd_sc_hd__dfrtp_1
xs1 osc s0 rst_n 0 0 vdd vdd s1 sky130_fd_sc_hd__dfrtp_1
xd0 osc d0b s1 0 0 vdd vdd d0 sky130_fd_sc_hd__dfrtp_1
xi0 d0 0 0 vdd vdd d0b sky130_fd_sc_hd__inv_1
xd1 d0 d1b s1 0 0 vdd vdd d1 sky130_fd_sc_hd__dfrtn_1
xi1 d1 0 0 vdd vdd d1b sky130_fd_sc_hd__inv_1
* about the pins that s1 and d1 drive in the control
cs1 s1 0 50f
cd1 d1 0 50f

.control
set num_threads=1
save v(s1) v(d1) v(osc)
tran 50n {stop} 0 {tmax}
wrdata {wave} v(s1) v(d1) v(osc)
quit
.endc
.end
"""


def edges(trace, level, rising):
    high = trace > level
    return np.flatnonzero((high[1:] & ~high[:-1]) if rising else (~high[1:] & high[:-1])) + 1


def judge(time, traces, vdd):
    s1, d1, osc = traces.T
    half = vdd / 2
    s1_rises = edges(s1, half, True)
    if len(s1_rises) == 0:
        raise ValueError("the synchroniser's output never rose")
    released = time[s1_rises[0]]
    s1_falls = int(np.sum(time[edges(s1, half, False)] > released))
    # after release, osc_div0 toggles on every OSC rise and osc_div1 on every
    # second one
    osc_rises = int(np.sum(time[edges(osc, half, True)] > released))
    d1_edges = len(edges(d1, half, True)) + len(edges(d1, half, False))
    return {"s1_falls": s1_falls, "d1_edge_error": abs(d1_edges - osc_rises // 2),
            "osc_rises": osc_rises}


def main():
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    work = Path(os.environ["SIGNOFF_DIR"])
    status = 0
    for clock, (source, tmax) in CLOCKS.items():
        for method, options in METHODS.items():
            name = f"{clock}_{method}"
            folder = work / name
            wave = folder / "divider.txt"
            deck = DECK.format(clock=clock, method=method, header=os.environ["SIGNOFF_HEADER"],
                               netlist=os.environ["SIGNOFF_NETLIST"], cells=CELLS, root=ROOT,
                               temp_c=temp_c, options=options, vdd=vdd, vref=vref,
                               reset=RESET_S, source=source.replace("{vdd}", str(vdd)),
                               stop=STOP_S, tmax=tmax, wave=wave.name)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            try:
                run_deck(folder, deck, temp_c, name="divider")
                time, traces = period.read_wrdata(wave, columns=3)
                figures = judge(time, traces, vdd)
            except (RunError, ValueError) as error:
                print(f"{name}: {error}", file=sys.stderr)
                status = 1
                continue
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            for key, value in figures.items():
                print(f"{name}_{key} = {value:.6g}" if isinstance(value, float) else f"{name}_{key} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
