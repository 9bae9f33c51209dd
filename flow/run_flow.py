#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py : stock OpenROAD flow and corner timing of sunchill_ctrl
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
DESIGN = "sunchill_ctrl"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/openlane"

# Each corner is timed in a session of its own, with its own Liberty and its
# own extraction, because a divided clock's latency mixes the corners when
# both are loaded together.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v44.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"

TIMING_TCL = """
read_liberty $::env(SUNCHILL_LIB)
read_db $::env(SUNCHILL_ODB)
set ::clock_tree_built 1
source $::env(SUNCHILL_SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SUNCHILL_RCX)

set unclocked 0
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        puts "unclocked [get_full_name $pin]"
        incr unclocked
    }
}
puts "registers = [llength [all_registers]]"
puts "unclocked_registers = $unclocked"
report_check_types -max_slew -max_capacitance -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
check_setup -verbose
puts "setup_slack = [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack = [expr {[sta::worst_slack_cmd min] * 1e9}]"
"""

POWER_TCL = """
read_liberty $::env(SUNCHILL_LIB)
read_db $::env(SUNCHILL_ODB)
set ::clock_tree_built 1
set ::sunchill_osc_period 40000
source $::env(SUNCHILL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SUNCHILL_SPEF)

# oscillator at a typical 25 kHz, default activity elsewhere
report_power
report_power -instances [get_cells *]
"""


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def openroad(script, log, **settings):
    environment = os.environ | {f"SUNCHILL_{key.upper()}": str(value) for key, value in settings.items()}
    script_path = log.with_suffix(".tcl")
    script_path.write_text(script)
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script_path)],
                              stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^\[?ERROR", text, re.M):
        fail(f"openroad failed, see {log}")
    return text


def figure(name, text, log):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        fail(f"no single '{name}' line in {log}")
    try:
        return float(found[0])
    except ValueError:
        fail(f"'{name} = {found[0]}' in {log} is not a number")


def main():
    if len(sys.argv) != 2:
        fail("usage: run_flow.py OUTPUT_FOLDER")
    output = Path(sys.argv[1]).resolve()
    work = output / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for old in (output / f"{DESIGN}.v", output / f"{DESIGN}.spice"):
        old.unlink(missing_ok=True)

    results = work / "results/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

    # stock flow
    # Yosys's abc hangs under a long TMPDIR.
    environment = os.environ | {"TMPDIR": "/tmp"}
    started, cpu_started = time.time(), os.times()
    with open(output / "flow.log", "w") as log:
        done = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={HERE}/config.mk",
                               f"WORK_HOME={work}", f"NUM_CORES={os.environ.get('NUM_CORES', '2')}", "finish"],
                              stdout=log, stderr=subprocess.STDOUT, env=environment)
    wall = time.time() - started
    cpu_done = os.times()
    cpu = cpu_done.children_user + cpu_done.children_system - cpu_started.children_user - cpu_started.children_system
    if done.returncode != 0:
        fail(f"the flow failed (exit {done.returncode}), see {output / 'flow.log'}")
    odb = results / "6_final.odb"
    for product in (odb, results / "6_final.v", results / "6_final.spef"):
        if not product.is_file():
            fail(f"the flow left no {product}")

    # routing
    metrics = logs / "5_2_route.json"
    try:
        route_violations = int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as error:
        fail(f"no detailed router violation count in {metrics}: {error}")

    # timing, one corner a session
    setup, hold = [], []
    for corner, (liberty, rules) in CORNERS.items():
        log = output / f"timing_{corner}.log"
        text = openroad(TIMING_TCL, log, lib=KIT_LIB / liberty, odb=odb, sdc=HERE / "sunchill_ctrl.sdc", rcx=RCX / rules)
        if figure("unclocked_registers", text, log) != 0:
            fail(f"registers without a clock at the {corner} corner, see {log}")
        setup.append(figure("setup_slack", text, log))
        hold.append(figure("hold_slack", text, log))
        print(f"setup_slack_{corner}_ns = {setup[-1]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[-1]:.3f}")

    # power at the typical corner
    log = output / "power_tt.log"
    text = openroad(POWER_TCL, log, lib=KIT_LIB / TYPICAL, odb=odb, sdc=HERE / "sunchill_ctrl.sdc",
                    spef=results / "6_final.spef")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not total:
        fail(f"no total in the power report {log}")
    power_nw = float(total[4]) * 1e9

    # products
    shutil.copy(results / "6_final.v", output / f"{DESIGN}.v")
    subprocess.run([sys.executable, str(HERE / "netlist_spice.py"), str(output / f"{DESIGN}.v"),
                    str(output / f"{DESIGN}.spice")], check=True)

    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"power_tt_nw = {power_nw:.2f}")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"route_violations = {route_violations}")


if __name__ == "__main__":
    main()
