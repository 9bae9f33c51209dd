# ----------------------------------------------------------------------------
# crossings.py : clock-domain crossing check of a gate-level netlist
# ----------------------------------------------------------------------------

import argparse
import functools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LIBERTY  = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PHYSICAL = re.compile(r"sky130_(fd|ef)_sc_hd__(fill|tap\w*|decap)_[\d_]+")
POWER    = frozenset({"VPWR", "VGND", "VPB", "VNB"})
NAME     = re.compile(r"[A-Za-z_]\w*")


class CheckError(RuntimeError):
    """The check cannot run."""


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error


def walk(start, step):
    order = list(dict.fromkeys(start))
    seen = set(order)

    # the list grows while it is read, by each net at most once
    for net in order:
        for upstream in step(net):
            if upstream not in seen:
                seen.add(upstream)
                order.append(upstream)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    name:         str
    kind:         str = "logic"                        # flop, logic or physical
    inputs:       tuple = ()
    outputs:      tuple = ()
    power:        frozenset = POWER
    clock:        tuple = ()
    data:         tuple = ()
    asynchronous: tuple = ()
    depends:      dict = field(default_factory=dict)   # output pin -> input pins
    buffer:       bool = False
    problem:      str = ""


# Complex attributes such as the timing tables are skipped.
LIBERTY_ITEM = re.compile(r"""
    /\*.*?\*/ | "[^"]*"
  | \b(?P<group>\w+)\s*\((?P<args>[^)]*)\)\s*\{
  | \b(?P<key>\w+)\s*:\s*(?P<value>"[^"]*"|[^;{}\n]*);
  | (?P<close>\})
""", re.S | re.X)


def read_liberty(path):
    cells, stack = {}, []
    for match in LIBERTY_ITEM.finditer(read_text(path)):
        if match["group"]:
            stack.append((match["group"], [arg.strip(' "') for arg in match["args"].split(",")], {}))
            kinds = [kind for kind, _, _ in stack]
            if kinds == ["library", "cell"]:
                cells[stack[1][1][0]] = []
            elif kinds[:2] == ["library", "cell"] and len(kinds) == 3:
                cells[stack[1][1][0]].append(stack[-1])
        elif match["key"] and stack:
            stack[-1][2][match["key"]] = match["value"].strip('"')
        elif match["close"]:
            if not stack:
                raise CheckError(f"{path}: unmatched '}}' at offset {match.start()}")
            stack.pop()
    if stack or not cells:
        raise CheckError(f"{path}: no closed library group with cells")
    return Kit({name: make_cell(name, groups) for name, groups in cells.items()})


def make_cell(name, groups):
    pins = {args[0]: attributes for kind, args, attributes in groups if kind == "pin" and len(args) == 1}
    cell = Cell(name,
                inputs=tuple(pin for pin, attributes in pins.items() if attributes.get("direction") == "input"),
                outputs=tuple(pin for pin, attributes in pins.items() if attributes.get("direction") == "output"),
                power=frozenset(arg for kind, args, _ in groups if kind == "pg_pin" for arg in args))
    flops = [attributes for kind, _, attributes in groups if kind == "ff"]
    if len(flops) > 1:
        cell.problem = "has more than one ff group"

    # flop
    elif flops:

        def role(*keys):
            names = [name for key in keys for name in NAME.findall(flops[0].get(key, ""))]
            return tuple(dict.fromkeys(name for name in names if name in cell.inputs))

        cell.kind = "flop"
        cell.clock = role("clocked_on")
        cell.data = role("next_state")
        cell.asynchronous = role("clear", "preset")
        loose = set(cell.inputs) - set(cell.clock + cell.data + cell.asynchronous)
        if not cell.clock or loose:
            cell.problem = f"has an ff group with clock {cell.clock} and unused inputs {sorted(loose)}"

    # diodes, decaps and bleeders
    elif not cell.outputs:
        cell.kind = "physical"

    # logic, with latches and clock gates caught by their state functions
    else:
        for pin in cell.outputs:
            function = pins[pin].get("function")
            names = NAME.findall((function or "") + " " + pins[pin].get("three_state", ""))
            if function is None or not set(names) <= set(cell.inputs):
                cell.problem = f"output {pin} has function {function!r}, which is not logic of its inputs"
            cell.depends[pin] = tuple(dict.fromkeys(names))
        single = len(cell.inputs) == 1 and len(cell.outputs) == 1 and not cell.problem
        if single and "three_state" not in pins[cell.outputs[0]]:
            cell.buffer = re.sub(r"[\s()]", "", pins[cell.outputs[0]]["function"]) == cell.inputs[0]
    return cell


class Kit(dict):
    """Cells of sky130_fd_sc_hd by name."""

    def cell(self, name):
        # Fill, tap and sky130_ef decap cells are missing from the Liberty, so they are known by name only.
        if name not in self and PHYSICAL.fullmatch(name):
            self[name] = Cell(name, "physical")
        if name not in self:
            raise CheckError(f"unknown cell {name}")
        if self[name].problem:
            raise CheckError(f"cell {name} {self[name].problem}")
        return self[name]


@functools.lru_cache(maxsize=2)
def load_kit(pdk_root=None):
    return read_liberty(Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk") / LIBERTY)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Every statement up to its semicolon must match one of these in full.
WORD        = r"(?:\\\S+|[A-Za-z_][\w$]*)"
BIT         = rf"(?:{WORD}\s*(?:\[\s*\d+\s*\])?)"
CONNECTION  = rf"\.\s*(\w+)\s*\(\s*({BIT})?\s*\)"
STATEMENTS  = {
    "module":      re.compile(rf"module\s+({WORD})\s*\(\s*({WORD}(?:\s*,\s*{WORD})*)\s*\)"),
    "declaration": re.compile(rf"(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?"
                              rf"\s*({WORD}(?:\s*,\s*{WORD})*)"),
    "assign":      re.compile(rf"assign\s+({BIT})\s*=\s*({BIT})"),
    "instance":    re.compile(rf"({WORD})\s+({WORD})\s*\(\s*((?:{CONNECTION}(?:\s*,\s*{CONNECTION})*)?)\s*\)"),
}


@dataclass(eq=False)
class Instance:
    name: str
    cell: Cell
    pins: dict                                         # pin -> net, signal pins only


@dataclass
class Netlist:
    path:      Path
    module:    str
    ports:     dict                                    # bit -> direction
    instances: list
    drivers:   dict                                    # net -> ("input", bit) or (instance, pin)
    loads:     dict                                    # net -> [("output", bit) or (instance, pin)]


def bit_of(text):
    return re.sub(r"\s+", "", text).removeprefix("\\")


def read_netlist(path, kit=None):
    kit = kit or load_kit()
    text = re.sub(r"/\*.*?\*/|//[^\n]*", lambda match: "\n" * match[0].count("\n"), read_text(path), flags=re.S)
    module, header, bits, ports, assigns, instances = None, set(), set(), {}, {}, {}
    statements = list(re.finditer(r"[^;]*;", text))
    end = statements[-1].end() if statements else 0

    def line(position):
        return text.count("\n", 0, re.compile(r"\s*").match(text, position).end()) + 1

    for match in statements:
        statement = match[0][:-1].strip()
        where = f"{path}:{line(match.start())}"
        matches = [(kind, pattern.fullmatch(statement)) for kind, pattern in STATEMENTS.items()]
        kind, found = next(((kind, found) for kind, found in matches if found), (None, None))

        # the module header comes first and only once
        if found is None or (kind == "module") != (module is None):
            raise CheckError(f"{where}: cannot read {statement[:60]!r}")

        def net(written):
            if bit_of(written) not in bits:
                raise CheckError(f"{where}: {bit_of(written)} is not a declared one-bit net")
            return bit_of(written)

        if kind == "module":
            module, header = found[1], {bit_of(port) for port in found[2].split(",")}
        elif kind == "declaration":
            first, last = int(found[2] or 0), int(found[3] or 0)
            indices = range(first, last - 1, -1) if first >= last else range(first, last + 1)
            for name in map(bit_of, found[4].split(",")):
                for bit in [f"{name}[{index}]" for index in indices] if found[2] else [name]:
                    if bit in bits:
                        raise CheckError(f"{where}: {bit} is declared twice")
                    bits.add(bit)
                    if found[1] != "wire":
                        ports[bit] = found[1]
        elif kind == "assign":
            if net(found[1]) in assigns:
                raise CheckError(f"{where}: {net(found[1])} is assigned twice")
            assigns[net(found[1])] = net(found[2])
        else:
            try:
                cell = kit.cell(found[1])
            except CheckError as error:
                raise CheckError(f"{where}: {error}") from error
            name, pins = bit_of(found[2]), {}
            for pin, connected in re.findall(CONNECTION, found[3]):
                if pin in pins or pin not in cell.inputs + cell.outputs + tuple(cell.power):
                    raise CheckError(f"{where}: pin {pin} of {name} is repeated or not a pin of {cell.name}")
                pins[pin] = connected and net(connected)
            if name in instances:
                raise CheckError(f"{where}: instance {name} appears twice")
            instances[name] = Instance(name, cell, {pin: bit for pin, bit in pins.items()
                                                    if bit and pin not in cell.power})

    if text[end:].split() != ["endmodule"] or module is None:
        raise CheckError(f"{path}:{line(end)}: netlist ends without endmodule after its last statement (truncated?)")
    if {bit.split("[")[0] for bit in ports} != header:
        raise CheckError(f"{path}: ports {sorted(header)} are not the declared inputs and outputs")
    return connect(path, module, ports, assigns, instances.values())


def connect(path, module, ports, assigns, instances):
    drivers, loads = {}, {}

    # each assign makes its left side another name of its right
    def root(bit):
        for _ in range(len(assigns) + 1):
            if bit not in assigns:
                return bit
            bit = assigns[bit]
        raise CheckError(f"{path}: assigns form a loop at {bit}")

    def drive(net, driver):
        if net in drivers:
            raise CheckError(f"{path}: net {net} has two drivers")
        drivers[net] = driver

    for bit, direction in ports.items():
        if direction != "output":
            drive(root(bit), ("input", bit))
        if direction != "input":
            loads.setdefault(root(bit), []).append(("output", bit))
    for instance in instances:
        for pin, bit in instance.pins.items():
            instance.pins[pin] = root(bit)
            if pin in instance.cell.outputs:
                drive(root(bit), (instance, pin))
            else:
                loads.setdefault(root(bit), []).append((instance, pin))
    return Netlist(path, module, ports, list(instances), drivers, loads)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Violation:
    flop:    str
    output:  str
    domain:  str | None
    message: str

    def __str__(self):
        output = f" ({self.output})" if self.output else ""
        return f"{self.flop}{output} [{self.domain or 'no domain'}]: {self.message}"


@dataclass
class Result:
    violations:   list = field(default_factory=list)
    domains:      dict = field(default_factory=dict)  # flop -> clock, or None
    first_stages: dict = field(default_factory=dict)  # flop -> flop of the other domain that it samples


def output_of(flop):
    return ", ".join(flop.pins[pin] for pin in flop.cell.outputs if pin in flop.pins)


def trace(netlist, flop, pins, clock):
    found = set()

    def step(net):
        source, pin = netlist.drivers.get(net, (None, None))
        if source is None and clock:
            raise CheckError(f"clock of {flop.name} reaches net {net}, which has no driver")
        if source in (None, "input") or source.cell.kind == "flop" and not clock:
            found.add(pin if source == "input" else source)
            return []

        # a clock goes on through a flop to its own clock, which roots a ripple counter
        upstream = source.cell.clock if source.cell.kind == "flop" else source.cell.depends[pin]
        if not upstream:
            found.add(f"constant {source.name}.{pin}")
        if clock and not set(upstream) <= set(source.pins):
            raise CheckError(f"clock of {flop.name} reaches {source.name}, whose pins {upstream} are not all connected")
        return [source.pins[name] for name in upstream if name in source.pins]

    walk([flop.pins[pin] for pin in pins if pin in flop.pins], step)
    return found


def buffered_source(netlist, net):
    for _ in range(len(netlist.drivers) + 1):
        driver = netlist.drivers.get(net)
        if driver is None or driver[0] == "input" or not driver[0].cell.buffer:
            return driver
        net = driver[0].pins.get(driver[0].cell.inputs[0])
    raise CheckError(f"buffer loop at net {net}")


def buffered_sinks(netlist, flop):
    sinks = []

    def step(net):
        onward = []
        for sink, pin in netlist.loads.get(net, []):
            if sink != "output" and sink.cell.buffer:
                onward += [sink.pins[output] for output in sink.cell.outputs if output in sink.pins]

            # antenna diodes carry no logic, so they do not count as loads
            elif sink == "output" or sink.cell.kind != "physical":
                sinks.append((sink, pin))
        return onward

    walk([flop.pins[pin] for pin in flop.cell.outputs if pin in flop.pins], step)
    return sinks


def check(netlist, clocks):
    flops = sorted((item for item in netlist.instances if item.cell.kind == "flop"), key=lambda item: item.name)
    if not flops:
        raise CheckError(f"{netlist.path}: module {netlist.module} has no flop")
    for clock in clocks:
        if netlist.ports.get(clock) not in ("input", "inout"):
            raise CheckError(f"{netlist.path}: clock {clock} is not an input of {netlist.module}")
    result = Result()

    def report(flop, message):
        result.violations.append(Violation(flop.name, output_of(flop), result.domains.get(flop.name), message))

    def named(sources):
        return ", ".join(f"{source.name} ({output_of(source)}) [{result.domains[source.name]}]" for source in sources)

    # domains
    for flop in flops:
        if not set(flop.cell.clock) <= set(flop.pins):
            raise CheckError(f"{netlist.path}: clock pin {flop.cell.clock[0]} of {flop.name} is unconnected")
        roots = trace(netlist, flop, flop.cell.clock, True)
        other = roots - set(clocks)
        roots -= other
        result.domains[flop.name] = next(iter(roots)) if len(roots) == 1 else None
        if len(roots) > 1:
            report(flop, f"clock reaches {' and '.join(sorted(roots))}")
        elif not roots:
            report(flop, f"clock reaches no named clock, only {', '.join(sorted(other)) or 'a loop'}")

    # crossings
    for flop in flops:
        domain = result.domains[flop.name]
        if domain is None:
            continue
        resets, sources = [sorted((item for item in trace(netlist, flop, pins, False)
                                   if isinstance(item, Instance) and result.domains[item.name] not in (None, domain)),
                                  key=lambda item: item.name) for pins in (flop.cell.asynchronous, flop.cell.data)]
        problems = [f"set/reset from {named(resets)}"] if resets else []
        if sources:

            # input side, buffers allowed
            drivers = [buffered_source(netlist, flop.pins[pin]) for pin in flop.cell.data if pin in flop.pins]
            if len(sources) == 1 and all(driver is None or driver[0] is sources[0] for driver in drivers):
                result.first_stages[flop.name] = sources[0].name
            else:
                problems.append(f"reads {named(sources)} through logic")

            # output side, buffers allowed
            sinks = buffered_sinks(netlist, flop)
            sink, pin = sinks[0] if len(sinks) == 1 else ("output", None)
            if sink == "output" or pin not in sink.cell.data or result.domains[sink.name] != domain:
                described = sorted(f"output {pin}" if sink == "output" else f"{sink.name}.{pin} ({sink.cell.name})"
                                   for sink, pin in sinks)
                problems.append(f"feeds {', '.join(described) or 'nothing'},"
                                f" where a first stage may feed only the data pin of one {domain} flop")
        if problems:
            report(flop, "; ".join(problems))
    return result


def check_file(path, clocks, kit=None):
    return check(read_netlist(path, kit), clocks)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunchill.crossings",
                                     description="Clock-domain crossing check of a gate-level netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--clock", action="append", required=True,
                        help="primary input that roots a clock domain, once for each domain")
    parser.add_argument("--pdk-root", help="default $PDK_ROOT, else /opt/pdk")
    args = parser.parse_args(argv)
    try:
        result = check_file(args.netlist, args.clock, load_kit(args.pdk_root))
    except CheckError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    for violation in result.violations:
        print(violation)
    print(f"crossing_errors = {len(result.violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
