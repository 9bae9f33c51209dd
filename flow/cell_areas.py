#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cell_areas.py : kit cell netlist with diffusion areas added
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
         / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# diffusion length beside the gate, as xschem's sky130 symbols estimate it
DIFFUSION_UM = 0.29

MOSFET   = re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8(_hvt|_lvt)?$")
PASSIVE  = re.compile(r"sky130_fd_pr__(res_generic_po|diode_pw2nd_05v5)$")
CELL     = re.compile(r"sky130_fd_sc_hd__\w+$")
NUMBER   = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SUFFIXES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def fail(message):
    print(f"cell_areas: {message}", file=sys.stderr)
    sys.exit(1)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        fail(f"{where}: cannot read the number {text!r}")
    return float(match[1]) * SUFFIXES[match[2] and match[2].lower()]


# The models run under .option scale=1u, so a w of 420000u is 0.42 um, and
# the areas are written in the same scaled units (um and um^2).
def with_areas(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    settings = [word.split("=", 1) for word in words[1:] if "=" in word]
    if len(nodes) != 5 or words[1:6] != nodes:
        fail(f"{where}: a MOSFET needs four nodes and a model before its parameters")
    names = [name.lower() for name, _ in settings]
    if sorted(names) != ["l", "w"]:
        fail(f"{where}: MOSFET parameters {' '.join(names)}, only w and l expected")
    width = value(dict(zip(names, (text for _, text in settings)))["w"], where)
    if not 0.1 <= width <= 100:
        fail(f"{where}: W of {width:g} um is outside 0.1 to 100 um")
    area = DIFFUSION_UM * width
    perimeter = 2 * (width + DIFFUSION_UM)
    return words + [f"ad={area:.6g}", f"as={area:.6g}", f"pd={perimeter:.6g}", f"ps={perimeter:.6g}"]


def logical_lines(text):
    """Lines with their continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                fail(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            lines[-1][2].append(line)
        else:
            lines.append([number, line.strip(), [line]])
    return lines


def main():
    if len(sys.argv) != 2:
        fail("usage: cell_areas.py OUTPUT.spice")
    try:
        text = CELLS.read_text()
    except OSError as error:
        fail(f"cannot read {CELLS}: {error}")

    out, subckt, cells, mosfets = [], None, 0, 0
    for number, line, physical in logical_lines(text):
        where = f"{CELLS.name}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            out.extend(physical)
            continue
        keyword = words[0].lower()

        if keyword == ".subckt":
            if subckt or len(words) < 2:
                fail(f"{where}: .subckt inside {subckt} or without a name")
            subckt = words[1]
            cells += 1
            out.extend(physical)
        elif keyword == ".ends":
            if not subckt:
                fail(f"{where}: .ends outside a subcircuit")
            subckt = None
            out.extend(physical)
        elif keyword.startswith("x") and subckt:
            model = [word for word in words[1:] if "=" not in word][-1]
            if MOSFET.match(model):
                out.append(" ".join(with_areas(words, where)))
                mosfets += 1
            elif PASSIVE.match(model) or CELL.match(model):
                out.extend(physical)
            else:
                fail(f"{where}: unknown device {model} in {subckt}")
        else:
            fail(f"{where}: cannot parse {line[:60]!r}")

    if subckt:
        fail(f"{subckt} has no .ends")
    if cells == 0 or mosfets == 0:
        fail(f"{CELLS} holds {cells} cells and {mosfets} MOSFETs")

    header = [
        "* sky130_fd_sc_hd standard cells with diffusion areas and perimeters",
        f"* typed out by flow/cell_areas.py from {CELLS}",
        "* The kit's netlist gives its MOSFETs no AD, AS, PD or PS, so ngspice puts no",
        "* junction capacitance or diode on the cells' inner nodes, and a node between",
        "* series pfets floats. Every MOSFET here gets AD = AS = 0.29 um * W and",
        "* PD = PS = 2 * (W + 0.29 um), in the models' scale of 1 um.",
        f"* {cells} cells, {mosfets} MOSFETs",
        "",
    ]
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(header + out) + "\n")
    print(f"area_cells = {cells}")
    print(f"area_mosfets = {mosfets}")


if __name__ == "__main__":
    main()
