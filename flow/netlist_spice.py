#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_spice.py : gate-level Verilog to a SPICE subcircuit
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

DESIGN = "sunchill_ctrl"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = (["CLK_REF", "RST_N", "START"] + [f"WINDOW{bit}" for bit in range(3, -1, -1)] + ["OSC"]
         + [f"COUNT{bit}" for bit in range(15, -1, -1)] + ["DONE", "OVERFLOW", "NOOSC", "VPWR", "VGND"])
SUPPLIES = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}
OUTPUTS = {"HI", "LO", "Q", "Q_N", "X", "Y", "COUT", "SUM"}

# Fill and tap cells hold no devices. Decap cells are kept, since they are
# part of the layout and load the supply.
EMPTY = re.compile(r"sky130_fd_sc_hd__(fill|tapvpwrvgnd)_\d+$")


def fail(message):
    print(f"netlist_spice: {message}", file=sys.stderr)
    sys.exit(1)


def cell_pins(text):
    pins = {}
    for name, rest in re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text):
        pins[name] = rest.split()
    return pins


# Bus bits lose their brackets (COUNT[3] is COUNT3), as in the macro's ports,
# since XSPICE reads brackets on an instance line as a vector.
def node(name):
    name = name.strip().lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def main():
    if len(sys.argv) != 3:
        fail("usage: netlist_spice.py NETLIST.v OUTPUT.spice")
    verilog = Path(sys.argv[1]).read_text()
    library = cell_pins(CELLS.read_text())

    module = re.search(rf"module\s+{DESIGN}\b(.*?)endmodule", verilog, re.S)
    if not module:
        fail(f"no module {DESIGN} in {sys.argv[1]}")
    body = re.sub(r"//.*", "", module[1])
    if re.search(r"^\s*assign\b", body, re.M):
        fail("the netlist has assign statements, which this script does not type out")

    # cell instances
    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", body, re.M | re.S)
    lines, names, dropped, devices = [], set(), 0, 0
    counts = {}
    for cell, name, connections in instances:
        if EMPTY.match(cell):
            dropped += 1
            continue
        if cell not in library:
            fail(f"cell {cell} is not in {CELLS}")
        pins = dict((pin, node(net)) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections))
        nets = []
        for pin in library[cell]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pins.get(pin):
                nets.append(pins[pin])
            elif pin in OUTPUTS:
                nets.append(f"{node(name)}_{pin}_open")
            else:
                fail(f"pin {pin} of {name} ({cell}) is not connected")
        instance = "X" + node(name)
        if instance in names:
            fail(f"two instances map to {instance}")
        names.add(instance)
        counts[cell] = counts.get(cell, 0) + 1
        lines.append(f"{instance} {' '.join(nets)} {cell}")

    # SPICE node names ignore case, so an inner net such as count[0] would
    # merge with the port COUNT0. Inner nets that clash are renamed.
    ports = {port.lower() for port in PORTS}
    clashes = {}
    for line in lines:
        for net in line.split()[1:-1]:
            if net.lower() in ports and net not in PORTS:
                clashes[net] = f"{net}_inner"
    taken = {net.lower() for line in lines for net in line.split()[1:-1]}
    for net, renamed in clashes.items():
        if renamed.lower() in taken:
            fail(f"cannot rename {net}, since {renamed} is taken")
    lines = [" ".join([words[0]] + [clashes.get(net, net) for net in words[1:-1]] + [words[-1]])
             for words in (line.split() for line in lines)]
    inner = {}
    for net in {net for line in lines for net in line.split()[1:-1]}:
        inner.setdefault(net.lower(), []).append(net)
    merged = [names for names in inner.values() if len(names) > 1]
    if merged:
        fail(f"nets that differ only in case: {merged}")

    used = {net for line in lines for net in line.split()[1:-1]}
    missing = [port for port in PORTS if port not in used]
    if missing:
        fail(f"ports {' '.join(missing)} reach no cell")

    # MOSFETs of each cell, counted through its subcircuits
    bodies = dict(re.findall(r"(?ims)^\.subckt\s+(\S+).*?\n(.*?)^\.ends", CELLS.read_text()))

    def mosfets(cell):
        total = 0
        for line in bodies.get(cell, "").splitlines():
            word = line.split()[0].lower() if line.split() else ""
            if word.startswith("m"):
                total += 1
            elif word.startswith("x"):
                model = [part for part in line.split()[1:] if "=" not in part][-1]
                if model in bodies:
                    total += mosfets(model)
                elif "fet" in model:
                    total += 1
        return total

    devices = sum(mosfets(cell) * count for cell, count in counts.items())

    header = [
        f"* {DESIGN} gate-level netlist on sky130_fd_sc_hd cells",
        f"* typed out by flow/netlist_spice.py from the routed Verilog netlist",
        f"* {sum(counts.values())} cells, {devices} MOSFETs, {dropped} fill and tap cells dropped",
        f"* {len(clashes)} inner nets renamed with _inner, whose names differ from a port only in case",
        "",
        f".subckt {DESIGN} " + " ".join(PORTS),
    ]
    text = "\n".join(header + lines + [f".ends {DESIGN}", ""])
    Path(sys.argv[2]).write_text(text)
    print(f"spice_cells = {sum(counts.values())}")
    print(f"spice_mosfets = {devices}")


if __name__ == "__main__":
    main()
