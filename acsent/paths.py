import argparse
import itertools
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field

from acsent import constants, liberty, measure, pool
from acsent.corners import corner_of_header
from acsent.errors import AcsentError, SimulationError
from acsent.liberty import flow_home
from acsent.logic import HIGH, LOW
from acsent.measure import PICO
from acsent.netlist import KIT_SUFFIX, read_cell, simulation_copy, split_cell_name
from acsent.pending import not_present, present_key, read_rows
from acsent.simulate import osdi_path, template
from acsent.tools import commit

PATH_PERCENT = 10.0
SDF_PICOSECONDS = 0.01
PATH_COUNT = 5
# OpenSTA repeats a pin sequence once for each edge and when group, so more are asked for than are kept
REPORTED_PATHS = 100
SLEW_PS = 20.0
LOAD_FF = 2.88
CHAIN_LOAD_FF = 20.0
# under truncation-error control (acsent/decks/path.sp); a fixed 0.5 ps cap took 1.6 times the CPU
STEP_PS = 2.0
WIRE_MICRONS_PER_FANOUT = 10.0
SIDE_INPUT_LIMIT = 16
SETTLE_PASSES = 3
TIMEOUT = 600

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STA = os.path.join(ROOT, "sta")
CHAIN = os.path.join(STA, "chain.v")
CARRY_CHAIN = os.path.join(ROOT, "tests", "cases", "fax1_chain.v")
LIBRARIES = tuple(os.path.join("build", "lib", f"acsent_{flavour}_tt.lib") for flavour in ("R", "L", "SL"))
PENDING = os.path.join("signoff", "pending")
# hand netlists, with their cells renamed to each library's flavour, and the load on their outputs
HAND = {"chain": (CHAIN, CHAIN_LOAD_FF), "fax1_chain": (CARRY_CHAIN, LOAD_FF)}
MAPPED = ("adder4", "control")
DESIGNS = (*HAND, *MAPPED)
SPEF_DESIGNS = ("fax1_chain", "adder4")

IDENTIFIER = r"[A-Za-z_][\w$]*"
NET = rf"{IDENTIFIER}(?:\[\d+\])?"
INSTANCE = re.compile(rf"(?P<cell>{IDENTIFIER})\s+(?P<name>{IDENTIFIER})\s*\((?P<pins>.*)\)", re.S)
CONNECTION = re.compile(rf"\.(?P<pin>{IDENTIFIER})\s*\(\s*(?P<net>{NET})\s*\)")
DECLARATION = re.compile(rf"(?:\[\s*(?P<high>\d+)\s*:\s*(?P<low>\d+)\s*\])?"
                         rf"\s*(?P<names>{IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)")

NUMBER = r"-?\d+\.\d+"
POINT = re.compile(rf"^\s*(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+(?P<edge>[\^v])\s+(?P<what>.+?)\s*$")
ARRIVAL = re.compile(rf"^\s*(?P<time>{NUMBER})\s+data arrival time$")
ARRIVALS = re.compile(rf"^\s*r (?P<rise_min>{NUMBER}):(?P<rise_max>{NUMBER})"
                      rf" f (?P<fall_min>{NUMBER}):(?P<fall_max>{NUMBER})$")
PATH_HEADER = re.compile(r"^(Path Group: unconstrained|Path Type: max|\s*Delay\s+Time\s+Description|-+"
                         r"|\(Path is unconstrained\))$")
EDGES = {"^": "rise", "v": "fall"}
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    path: str
    top: str
    inputs: list
    outputs: list
    instances: list

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise AcsentError(f"{self.path}: no instance {name}")


def declared_bits(path, text):
    match = DECLARATION.fullmatch(text.strip())
    if not match:
        raise AcsentError(f"{path}: cannot read the declaration '{text.strip()[:60]}'")
    names = [name.strip() for name in match.group("names").split(",")]
    if match.group("high") is None:
        return names
    high, low = int(match.group("high")), int(match.group("low"))
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for name in names for bit in range(high, low + step, step)]


def read_netlist(path):
    """Ports and instances of a flat gate-level Verilog module, with every port and net one bit wide."""
    if not os.path.exists(path):
        raise AcsentError(f"{path}: netlist not found")
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    module = re.search(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise AcsentError(f"{path}: no module")
    netlist = Netlist(path, module.group(1), [], [], [])
    for statement in (s.strip() for s in module.group(3).split(";")):
        if not statement:
            continue
        keyword, _, rest = statement.partition(" ")
        if keyword in ("input", "output", "wire"):
            bits = declared_bits(path, rest)
            if keyword == "input":
                netlist.inputs.extend(bits)
            elif keyword == "output":
                netlist.outputs.extend(bits)
            continue
        match = INSTANCE.fullmatch(statement)
        connections = [c.strip() for c in match.group("pins").split(",")] if match else []
        if not match or not all(CONNECTION.fullmatch(c) for c in connections):
            raise AcsentError(f"{path}: cannot read the statement '{' '.join(statement.split())[:60]}'")
        pins = {}
        for connection in connections:
            found = CONNECTION.fullmatch(connection)
            if found.group("pin") in pins:
                raise AcsentError(f"{path}: {match.group('name')} connects {found.group('pin')} twice")
            pins[found.group("pin")] = found.group("net")
        netlist.instances.append(Instance(match.group("cell"), match.group("name"), pins))
    if not netlist.instances:
        raise AcsentError(f"{path}: no instance")
    names = [instance.name for instance in netlist.instances]
    if len(set(names)) != len(names):
        raise AcsentError(f"{path}: an instance name is used twice")
    return netlist


def cell_logic(cells):
    """Kit netlist and switch-level logic of each cell."""
    found = {}
    for cell in sorted(set(cells)):
        netlist = read_cell(cell)
        logic = constants.cell_logic(netlist)
        logic.require_static()
        found[cell] = (netlist, logic)
    return found


def cell_value(function, output, values):
    """A cell output for pin values 0, 1 or None (unknown); None when the known pins do not decide it."""
    unknown = [pin for pin in function.inputs if values[pin] is None]
    seen = set()
    for bits in itertools.product((0, 1), repeat=len(unknown)):
        assignment = {**{pin: values[pin] for pin in function.inputs}, **dict(zip(unknown, bits))}
        seen.add(function.value(output, assignment))
    if not seen <= {HIGH, LOW}:
        raise AcsentError(f"{function.cell}: {output} is not 0 or 1 in every state")
    return None if len(seen) > 1 else int(seen == {HIGH})


def instance_order(netlist, functions):
    """Instances in an order where each follows the drivers of its inputs, every net driven once."""
    drivers = {port: None for port in netlist.inputs}
    for instance in netlist.instances:
        if instance.cell not in functions:
            raise AcsentError(f"{netlist.path}: {instance.name} is {instance.cell}, which has no logic")
        function = functions[instance.cell]
        wanted = set(function.inputs) | set(function.outputs)
        if set(instance.pins) != wanted:
            raise AcsentError(f"{netlist.path}: {instance.name} connects {sorted(instance.pins)}, "
                              f"{instance.cell} has {sorted(wanted)}")
        for pin in function.outputs:
            net = instance.pins[pin]
            if net in drivers:
                raise AcsentError(f"{netlist.path}: net {net} has two drivers")
            drivers[net] = instance
    for instance in netlist.instances:
        for pin in functions[instance.cell].inputs:
            if instance.pins[pin] not in drivers:
                raise AcsentError(f"{netlist.path}: {instance.name}/{pin} is not driven")
    for port in netlist.outputs:
        if drivers.get(port) is None:
            raise AcsentError(f"{netlist.path}: output {port} is not driven by a cell")

    order, placed, remaining = [], set(netlist.inputs), list(netlist.instances)
    while remaining:
        ready = [i for i in remaining if all(i.pins[pin] in placed for pin in functions[i.cell].inputs)]
        if not ready:
            raise AcsentError(f"{netlist.path}: {', '.join(i.name for i in remaining[:5])} form a loop")
        for instance in ready:
            order.append(instance)
            placed.update(instance.pins[pin] for pin in functions[instance.cell].outputs)
        remaining = [i for i in remaining if i not in ready]
    return order


def evaluate(order, functions, assignment):
    values = dict(assignment)
    for instance in order:
        function = functions[instance.cell]
        pins = {pin: values[instance.pins[pin]] for pin in function.inputs}
        for pin in function.outputs:
            values[instance.pins[pin]] = cell_value(function, pin, pins)
    return values


@dataclass
class TimedPath:
    launch: str
    output: str
    stages: list
    arrival: float
    launch_edge: str
    output_edge: str

    @property
    def label(self):
        return f"{self.launch} to {self.output}"

    def through(self):
        pins = [f"{name}/{pin}" for name, entry, exit in self.stages for pin in (entry, exit)]
        return [pin for index, pin in enumerate(pins) if index == 0 or pin != pins[index - 1]]


def sensitises(netlist, functions, order, path, state):
    """Whether a state moves every net of the path and holds every other pin of its cells at 0 or 1.

    The launch input is unknown in the first evaluation, so an off-path pin that stays known there
    cannot glitch, whatever the delays.
    """
    quiet = evaluate(order, functions, {**state, path.launch: None})
    low = evaluate(order, functions, {**state, path.launch: 0})
    high = evaluate(order, functions, {**state, path.launch: 1})
    net = path.launch
    for name, entry, exit in path.stages:
        instance = netlist.instance(name)
        if instance.pins.get(entry) != net:
            raise AcsentError(f"{netlist.path}: the path enters {name}/{entry}, which is not on net {net}")
        # a stage from an output port of the cell follows the stage that entered the cell on the path
        entries = {pin for other, pin, _ in path.stages if other == name}
        for pin in functions[instance.cell].inputs:
            if pin not in entries and quiet[instance.pins[pin]] is None:
                return False
        net = instance.pins[exit]
        if low[net] == high[net]:
            return False
    if net != path.output:
        raise AcsentError(f"{netlist.path}: the path ends on {net}, not on {path.output}")
    return True


def driving_port_moves(netlist, functions, order, path, state):
    """(cell, moves) for each output port that drives the stage of a path exit and that the path does not enter
    there, with whether the entry also moves that port."""
    low = evaluate(order, functions, {**state, path.launch: 0})
    high = evaluate(order, functions, {**state, path.launch: 1})
    found = []
    for name, entry, exit in path.stages:
        instance = netlist.instance(name)
        for port in functions[instance.cell].driven_by_output(exit):
            if port != entry:
                found.append((instance.cell, low[instance.pins[port]] != high[instance.pins[port]]))
    return found


def sensitising_state(netlist, functions, path, order=None, held=()):
    """The first side-input state, counting in port order, that sensitises the path gate by gate.

    A state in which the path also switches the output ports that drive its exits (FAx1 CON into SN) is taken
    before the others, because the tables of such an arc hold for equal loads on both outputs only. For a cell in
    held, whose library has timing groups from those ports, the ports must hold instead: its library times an
    edge that moves the port through the port.
    """
    order = order or instance_order(netlist, functions)
    side = [port for port in netlist.inputs if port != path.launch]
    if len(side) > SIDE_INPUT_LIMIT:
        raise AcsentError(f"{netlist.path}: {len(side)} side inputs, more than the {SIDE_INPUT_LIMIT} searched")
    first = None
    for bits in itertools.product((0, 1), repeat=len(side)):
        state = dict(zip(side, bits))
        if not sensitises(netlist, functions, order, path, state):
            continue
        moves = driving_port_moves(netlist, functions, order, path, state)
        if any(moved for cell, moved in moves if cell in held):
            continue
        if all(moved for cell, moved in moves if cell not in held):
            return state
        if first is None:
            first = state
    if first is None:
        raise AcsentError(f"no state of the side inputs sensitises {path.label}")
    return first


def sta_sections(output, returncode=0):
    """OpenSTA's output, split at the lines that the scripts print before each report."""
    problems = [line for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]
    if returncode != 0 or problems:
        raise AcsentError("sta reported: " + " | ".join(problems[:5] or output.splitlines()[-5:]
                                                       or [f"exit status {returncode}"]))
    sections = []
    for line in output.splitlines():
        if line.startswith("acsent "):
            sections.append((line[len("acsent "):].strip(), []))
        elif sections:
            sections[-1][1].append(line)
        elif line.strip():
            raise AcsentError(f"sta printed '{line.strip()[:60]}' before any report")
    return sections


def section(sections, name):
    found = [lines for label, lines in sections if label == name]
    if len(found) != 1:
        raise AcsentError(f"sta printed {len(found)} sections '{name}', one expected")
    return found[0]


def parse_startpoints(lines):
    """Endpoints scanned and each (endpoint, cell pin) where a path starts at a cell pin rather than at a port."""
    count, starts, worst, endpoint = None, {}, {}, None
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        total = re.fullmatch(r"endpoints (\d+)", stripped)
        head = re.fullmatch(r"endpoint (\S+)(?: worst (\S+))?", stripped)
        start = re.fullmatch(r"start (\S+) (port|pin)", stripped)
        if total and count is None:
            count = int(total.group(1))
        elif head and count is not None:
            endpoint = head.group(1)
            if endpoint in starts:
                raise AcsentError(f"sta listed the endpoint {endpoint} twice")
            if head.group(2) is None:
                raise AcsentError(f"sta timed no path to the endpoint {endpoint}")
            starts[endpoint], worst[endpoint] = {}, head.group(2)
        elif start and endpoint is not None:
            starts[endpoint][start.group(1)] = start.group(2)
        else:
            raise AcsentError(f"sta printed a startpoint line that is not read: '{stripped[:70]}'")
    if not count:
        raise AcsentError("sta scanned no endpoint for startpoints")
    if len(starts) != count:
        raise AcsentError(f"sta listed the startpoints of {len(starts)} of {count} endpoints")
    for endpoint, found in starts.items():
        if not found:
            raise AcsentError(f"sta found no startpoint of {endpoint}")
        if worst[endpoint] not in found:
            raise AcsentError(f"the worst path to {endpoint} starts at {worst[endpoint]}, "
                              f"which get_fanin does not list")
    return count, [(endpoint, pin) for endpoint in sorted(starts)
                   for pin, kind in sorted(starts[endpoint].items()) if kind == "pin"]


def parse_paths(lines):
    """Paths of a report_checks text report, each from an input port through cell pins to an output port."""
    paths, current, points = [], None, []
    for line in lines:
        stripped = line.strip()
        if not stripped or PATH_HEADER.match(line):
            continue
        start = re.fullmatch(r"Startpoint: (\S+) \((.+)\)", stripped)
        end = re.fullmatch(r"Endpoint: (\S+) \((.+)\)", stripped)
        point = POINT.match(line)
        arrival = ARRIVAL.match(line)
        if start:
            if start.group(2) != "input port":
                raise AcsentError(f"sta: a path starts at {start.group(1)} ({start.group(2)}), not at an input port")
            current, points = {"launch": start.group(1)}, []
        elif end and current is not None:
            if end.group(2) != "output port":
                raise AcsentError(f"sta: a path ends at {end.group(1)} ({end.group(2)}), not at an output port")
            current["output"] = end.group(1)
        elif point and current is not None:
            points.append((point.group("what"), EDGES[point.group("edge")]))
        elif arrival and current is not None and "output" in current:
            paths.append(path_from_points(current["launch"], current["output"], points, float(arrival.group("time"))))
            current = None
        elif stripped == "No paths found.":
            raise AcsentError("sta found no path")
        else:
            raise AcsentError(f"sta printed a line that is not read: '{stripped[:70]}'")
    if current is not None:
        raise AcsentError(f"sta: the path from {current['launch']} has no arrival time")
    return paths


def path_from_points(launch, output, points, arrival):
    pins = []
    for what, edge in points:
        if what == "input external delay":
            continue
        port = re.fullmatch(r"(\S+) \((?:in|out)\)", what)
        pin = re.fullmatch(r"(\S+)/(\S+) \(\S+\)", what)
        if port:
            pins.append((None, port.group(1), edge))
        elif pin:
            pins.append((pin.group(1), pin.group(2), edge))
        else:
            raise AcsentError(f"sta: cannot read the path point '{what}'")
    inner = pins[1:-1]
    if len(pins) < 4 or pins[0][:2] != (None, launch) or pins[-1][:2] != (None, output):
        raise AcsentError(f"sta: the path from {launch} to {output} does not run from port to port through cells")
    # a pin of the instance just left is an arc from that output port to another output of the cell
    stages, index = [], 0
    while index < len(inner):
        name, pin, _ = inner[index]
        if stages and name is not None and name == stages[-1][0]:
            stages.append((name, stages[-1][2], pin))
            index += 1
            continue
        if index + 1 >= len(inner):
            raise AcsentError(f"sta: the path from {launch} to {output} does not run from port to port through cells")
        other, exit, _ = inner[index + 1]
        if name is None or name != other:
            raise AcsentError(f"sta: the path from {launch} to {output} enters {name} and leaves {other}")
        stages.append((name, pin, exit))
        index += 2
    return TimedPath(launch, output, stages, arrival, pins[0][2], pins[-1][2])


def worst_paths(paths, count=PATH_COUNT, reported=REPORTED_PATHS):
    """The count slowest distinct pin sequences, slowest first."""
    if not paths:
        raise AcsentError("sta reported no path")
    slowest = {}
    for path in paths:
        key = (path.launch, tuple(path.through()), path.output)
        if key not in slowest or path.arrival > slowest[key].arrival:
            slowest[key] = path
    found = sorted(slowest.values(), key=lambda path: -path.arrival)
    if len(found) < count and len(paths) >= reported:
        raise AcsentError(f"{reported} reported paths hold only {len(found)} pin sequences, {count} wanted")
    return found[:count]


def parse_one_path(lines):
    paths = parse_paths(lines)
    if len(paths) != 1:
        raise AcsentError(f"sta reported {len(paths)} paths where one was asked for")
    return paths[0]


def parse_arrivals(sections, when):
    """Min and max arrival of each edge at every pin, from the sections 'arrival WHEN PIN'."""
    arrivals = {}
    prefix = f"arrival {when} "
    for label, lines in sections:
        if not label.startswith(prefix):
            continue
        content = [line for line in lines if line.strip()]
        match = ARRIVALS.match(content[0]) if len(content) == 1 else None
        if not match:
            raise AcsentError(f"sta: cannot read the arrivals at {label[len(prefix):]}: {' | '.join(content)[:70]}")
        arrivals[label[len(prefix):]] = {key: float(value) for key, value in match.groupdict().items()}
    if not arrivals:
        raise AcsentError(f"sta printed no arrivals {when} the SDF round trip")
    return arrivals


def sdf_change(before, after):
    """Largest change of a min or max arrival across the SDF round trip, as (ps, pin, which)."""
    if set(before) != set(after):
        differ = sorted(set(before) ^ set(after))
        raise AcsentError(f"arrivals before and after the SDF round trip are at different pins "
                          f"({', '.join(differ[:3])})")
    largest = (0.0, "", "")
    for pin in sorted(before):
        for key, value in before[pin].items():
            change = abs(after[pin][key] - value)
            if change > largest[0]:
                largest = (change, pin, key)
    return largest


def judge(timed, simulated, percent=PATH_PERCENT):
    """Error of OpenSTA against ngspice in ps and %, and whether it is within the bound."""
    error = timed - simulated
    share = 100 * error / simulated
    return error, share, abs(share) <= percent


@dataclass
class WireModel:
    layer: str
    ohm_per_micron: float
    ff_per_micron: float
    microns_per_fanout: float
    source: str

    def parasitics(self, fanout):
        """(length in um, resistance in ohm, capacitance in fF) of a net with this many loads."""
        length = self.microns_per_fanout * fanout
        return length, self.ohm_per_micron * length, self.ff_per_micron * length


def read_wire_model(platform=None, microns_per_fanout=WIRE_MICRONS_PER_FANOUT):
    """Resistance and capacitance per micron of the platform's lowest routing layer."""
    platform = platform or os.path.join(flow_home(), "platforms", "asap7")
    config, rc = os.path.join(platform, "config.mk"), os.path.join(platform, "setRC.tcl")
    texts = {}
    for path in (config, rc):
        if not os.path.exists(path):
            raise AcsentError(f"{path}: platform file not found")
        with open(path) as handle:
            texts[path] = handle.read()
    layer = re.search(r"^\s*export\s+MIN_ROUTING_LAYER\s*\??=\s*(\S+)", texts[config], re.M)
    if not layer:
        raise AcsentError(f"{config}: no MIN_ROUTING_LAYER")
    values = re.search(rf"^\s*set_layer_rc\s+-layer\s+{re.escape(layer.group(1))}\s+-resistance\s+(\S+)"
                       rf"\s+-capacitance\s+(\S+)\s*$", texts[rc], re.M)
    if not values:
        raise AcsentError(f"{rc}: no set_layer_rc for {layer.group(1)}")
    # setRC.tcl is in the kit's Liberty units per micron, kilohm and femtofarad
    source = rc
    home = os.environ.get("FLOW_HOME")
    if home and os.path.abspath(rc).startswith(os.path.abspath(home) + os.sep):
        source = os.path.join("$FLOW_HOME", os.path.relpath(rc, home))
    return WireModel(layer.group(1), float(values.group(1)) * 1000, float(values.group(2)), microns_per_fanout,
                     source)


def net_connections(netlist, functions):
    """Driver and loads of every net that has a load, each as (instance or None for a port, pin or port)."""
    nets = {port: {"driver": (None, port), "loads": []} for port in netlist.inputs}
    for instance in netlist.instances:
        for pin in functions[instance.cell].outputs:
            nets[instance.pins[pin]] = {"driver": (instance.name, pin), "loads": []}
    for instance in netlist.instances:
        for pin in functions[instance.cell].inputs:
            nets[instance.pins[pin]]["loads"].append((instance.name, pin))
    for port in netlist.outputs:
        nets[port]["loads"].append((None, port))
    return {net: entry for net, entry in nets.items() if entry["loads"]}


def wire_parasitics(netlist, functions, wire):
    """One lumped wire a net: its resistance from the driver to a far node that holds its capacitance and loads."""
    return {net: (entry, *wire.parasitics(len(entry["loads"])))
            for net, entry in net_connections(netlist, functions).items()}


def spef_node(node):
    instance, pin = node
    return pin if instance is None else f"{instance}:{pin}"


def spef_connection(node, driver):
    instance, pin = node
    if instance is None:
        return f"*P {pin} {'I' if driver else 'O'}"
    return f"*I {instance}:{pin} {'O' if driver else 'I'}"


def spef_text(netlist, parasitics, wire):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{netlist.top}"', f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y")}"',
             '*VENDOR "acsent"', '*PROGRAM "acsent paths"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "",
             f"// {wire.microns_per_fanout:g} um of {wire.layer} a fanout, {wire.ohm_per_micron:g} ohm/um and "
             f"{wire.ff_per_micron:g} fF/um from {wire.source}", "", "*PORTS"]
    lines += [f"{port} I" for port in netlist.inputs] + [f"{port} O" for port in netlist.outputs]
    for net, (entry, _, resistance, capacitance) in parasitics.items():
        far = f"{net}:1"
        lines += ["", f"*D_NET {net} {capacitance:.6f}", "*CONN", spef_connection(entry["driver"], True)]
        lines += [spef_connection(load, False) for load in entry["loads"]]
        lines += ["*CAP", f"1 {far} {capacitance:.6f}", "*RES",
                  f"1 {spef_node(entry['driver'])} {far} {resistance:.6f}"]
        lines += [f"{number} {far} {spef_node(load)} 0" for number, load in enumerate(entry["loads"], 2)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def spice_names(names, reserved=("0", "vdd", "vss")):
    """A distinct ngspice name for each Verilog name, in lower case and word characters only."""
    found, taken = {}, set(reserved)
    for name in names:
        if name in found:
            continue
        base = re.sub(r"\W", "_", name).lower()
        unique, count = base, 1
        while unique in taken:
            count += 1
            unique = f"{base}_{count}"
        found[name] = unique
        taken.add(unique)
    return found


@dataclass
class PathDeck:
    label: str
    text: str
    launch: str
    output: str
    output_rises: bool
    start: dict
    switched: dict
    slew_ps: float
    wait: float
    vdd: float
    thresholds: object
    size: int


def render_path_deck(netlist, cells, order, path, state, corner, thresholds, slew_ps, load_ff, wait, parasitics=None):
    """The whole mapped netlist at transistor level, side inputs at the state and the launch input free."""
    functions = {cell: logic for cell, (_, logic) in cells.items()}

    # node names and lumped wires
    nets = list(netlist.inputs) + list(netlist.outputs)
    nets += [net for instance in netlist.instances for net in instance.pins.values()]
    node = {net: f"n_{name}" for net, name in spice_names(nets).items()}
    subcircuit = {name: f"x{unique}" for name, unique in spice_names([i.name for i in netlist.instances]).items()}
    far = dict(node)
    wires = []
    for net, (_, _, resistance, capacitance) in (parasitics or {}).items():
        far[net] = f"{node[net]}_far"
        wires += [f"r_{node[net]} {node[net]} {far[net]} {resistance:.6g}",
                  f"c_{node[net]} {far[net]} 0 {capacitance:.6g}f"]
    low = evaluate(order, functions, {**state, path.launch: 0})
    high = evaluate(order, functions, {**state, path.launch: 1})
    level = lambda value: f"{corner.vdd:g}" if value in (1, HIGH) else "0"

    # instances and their operating point
    instances, nodesets = [], []
    for instance in netlist.instances:
        cell_netlist, logic = cells[instance.cell]
        ports = []
        for port in cell_netlist.ports:
            if port in ("VDD", "VSS"):
                ports.append(port)
            else:
                ports.append(far[instance.pins[port]] if port in logic.inputs else node[instance.pins[port]])
        instances.append(f"{subcircuit[instance.name]} {' '.join(ports)} {instance.cell}")
        values = logic.states[logic.index({pin: low[instance.pins[pin]] for pin in logic.inputs})]
        for stage in logic.stages:
            for net in stage.outputs:
                if net not in cell_netlist.ports and values[net] in (LOW, HIGH):
                    nodesets.append(f".nodeset v({subcircuit[instance.name]}.{net})={level(values[net])}")

    # every net probed and set at its starting level
    probes = {}
    for net in low:
        for name in dict.fromkeys((node[net], far[net])):
            probes[name] = (low[net], high[net])
            nodesets.append(f".nodeset v({name})={level(low[net])}")

    text = template("path.sp").substitute(
        design=netlist.top, launch=path.launch, output=path.output, models=corner.models,
        netlists="\n".join(simulation_copy(cell_netlist) for cell_netlist, _ in cells.values()),
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        side_sources="\n".join(f"v_{node[port]} {node[port]} 0 {level(value)}"
                               for port, value in state.items()) or "* none",
        launch_node=node[path.launch], instances="\n".join(instances), wires="\n".join(wires) or "* none",
        loads="\n".join(f"c_load_{node[port]} {far[port]} 0 {load_ff:g}f" for port in netlist.outputs),
        nodesets="\n".join(nodesets))
    return PathDeck(f"{netlist.top} {path.label}", text, node[path.launch], far[path.output], bool(high[path.output]),
                    {name: pair[0] for name, pair in probes.items()},
                    {name: pair[1] for name, pair in probes.items()},
                    slew_ps, wait, corner.vdd, thresholds, len(netlist.instances))


def unsettled(time, waves, at, targets, vdd):
    return [name for name, value in targets.items()
            if not measure.settled(time, waves[f"v({name})"], at, vdd * value, vdd)]


def run_deck(session, deck):
    """Path delay for a rising and then a falling launch edge, waiting longer while any net has not settled."""
    session.load_osdi(osdi_path())
    session.load_circuit(deck.text)
    probes = [f"v({name})" for name in deck.start]
    wait, timepoints = deck.wait, 0
    try:
        for _ in range(SETTLE_PASSES):
            rise = measure.ramp_points(measure.START, deck.slew_ps * PICO, deck.vdd, True, deck.thresholds)
            second = rise[1][0] + wait
            fall = measure.ramp_points(second, deck.slew_ps * PICO, deck.vdd, False, deck.thresholds)
            stop = fall[1][0] + wait
            corners = [(0.0, 0.0), *rise, *fall]
            session.command("alter @v_launch[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in corners) + " ]")
            waves = session.transient(STEP_PS * PICO, stop, probes)
            time = waves["time"]
            timepoints += int(time.size)
            wrong = unsettled(time, waves, 0.0, deck.start, deck.vdd)
            if wrong:
                raise SimulationError(f"{deck.label}: {', '.join(wrong[:3])} not at the rail of the starting state")
            if (unsettled(time, waves, second, deck.switched, deck.vdd)
                    or unsettled(time, waves, stop, deck.start, deck.vdd)):
                wait *= 2
                continue
            source, sink = waves[f"v({deck.launch})"], waves[f"v({deck.output})"]
            level_in, level_out = deck.thresholds.delay_input * deck.vdd, deck.thresholds.delay_output * deck.vdd
            delays = {}
            for edge, window, output_rises in (("rise", (0.0, second), deck.output_rises),
                                               ("fall", (second, stop), not deck.output_rises)):
                t_in = measure.crossing(time, source, level_in, edge == "rise", *window)
                t_out = measure.crossing(time, sink, level_out, output_rises, *window)
                delays[edge] = (t_out - t_in) / PICO
            return {"delays": delays, "timepoints": timepoints}
    finally:
        session.remove_circuit()
    raise SimulationError(f"{deck.label}: the netlist has not settled in {SETTLE_PASSES} passes")


def run_path_deck(deck):
    return run_deck(pool.session(), deck)


def simulate_decks(decks, workers, run_root):
    """Run the decks in worker processes, largest first; a failed deck gives its error."""
    order = sorted(range(len(decks)), key=lambda index: -decks[index].size)
    results = {}
    for position, ok, payload in pool.run_tasks([decks[index] for index in order], workers, run_root,
                                                runner=run_path_deck, label="paths simulated", size=lambda deck: 1):
        results[order[position]] = (ok, payload)
    return results


@dataclass
class Design:
    library: str
    stem: str
    name: str
    netlist: str
    load_ff: float
    slew_ps: float = SLEW_PS
    spef: bool = False
    untimed: str = ""
    problems: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.stem} {self.name}" + (" with SPEF" if self.spef else "")

    def folder(self, build):
        return os.path.join(build, "paths", self.stem, self.name + ("-spef" if self.spef else ""))


@dataclass
class Check:
    number: int
    path: TimedPath
    cells: str = ""
    state: dict = None
    timed: dict = field(default_factory=dict)
    any_state: dict = field(default_factory=dict)
    deck: PathDeck = None
    simulated: dict = None
    problems: list = field(default_factory=list)

    def rows(self):
        """(launch edge, output edge, OpenSTA, ngspice, error ps, error %, within) for each simulated edge."""
        if not self.simulated:
            return []
        return [(edge, self.timed[edge][1], self.timed[edge][0], self.simulated["delays"][edge],
                 *judge(self.timed[edge][0], self.simulated["delays"][edge])) for edge in ("rise", "fall")]


@dataclass
class Outcome:
    design: Design
    checks: list = field(default_factory=list)
    sdf: tuple = None
    spef: str = ""
    problems: list = field(default_factory=list)
    untimed: str = ""
    # warnings OpenSTA printed, kept only in a scratch study
    warnings: list = None
    # (endpoints scanned, [(endpoint, cell pin)]) from parse_startpoints
    scan: tuple = None


def run_sta(script, environment, timeout=TIMEOUT, warnings=None):
    """OpenSTA's sections. A warning fails, unless a list is given for a scratch study, which keeps it there."""
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(STA, script)],
                             capture_output=True, text=True, timeout=timeout, env={**os.environ, **environment})
    except FileNotFoundError:
        raise AcsentError("sta (OpenSTA) not found")
    except subprocess.TimeoutExpired:
        raise AcsentError(f"sta did not finish {script} in {timeout} s")
    output, errors = run.stdout, run.stderr
    if warnings is not None:
        kept, output, errors = split_warnings(output, errors)
        warnings.extend(kept)
    if errors.strip():
        raise AcsentError(f"sta printed on standard error: {' | '.join(errors.strip().splitlines()[:5])}")
    return sta_sections(output, run.returncode)


def split_warnings(output, errors):
    """OpenSTA's numbered warnings, and its output and standard error without them."""
    kept = [line for line in (output + "\n" + errors).splitlines() if re.match(r"Warning \d+: ", line)]
    return (kept, "\n".join(line for line in output.splitlines() if line not in kept),
            "\n".join(line for line in errors.splitlines() if line not in kept))


def tcl_ports(ports):
    return "[get_ports {" + " ".join(ports) + "}]"


def cases_tcl(checks):
    """Each path timed in any state, then with its side inputs held at its sensitising state."""
    lines = []
    for check in checks:
        path = check.path
        route = " ".join(f"-through [get_pins {{{pin}}}]" for pin in path.through())
        route += f" -to {tcl_ports([path.output])} -path_delay max -unconstrained -fields {{input_pins}} -digits 3"
        lines.append(f"# path {check.number}, {path.label}")
        for edge in ("rise", "fall"):
            lines += [f'puts "acsent path {check.number} {edge} any"',
                      f"report_checks -{edge}_from {tcl_ports([path.launch])} {route}"]
        for value in (0, 1):
            held = [port for port, level in check.state.items() if level == value]
            if held:
                lines.append(f"set_case_analysis {value} {tcl_ports(held)}")
        for edge in ("rise", "fall"):
            lines += [f'puts "acsent path {check.number} {edge}"',
                      f"report_checks -{edge}_from {tcl_ports([path.launch])} {route}"]
        if check.state:
            lines.append(f"unset_case_analysis {tcl_ports(list(check.state))}")
        lines.append("")
    return "\n".join(lines)


def port_timed_cells(path):
    """Cells of a library with a timing group whose related pin is an output port of the cell."""
    if not os.path.exists(path):
        raise AcsentError(f"{path}: Liberty not found")
    with open(path) as handle:
        library = liberty.parse_group(handle.read(), path)
    found = set()
    for cell in library.get_groups("cell"):
        pins = {liberty.text(pin.args[0]): liberty.text(pin.get("direction") or "") for pin in cell.get_groups("pin")}
        if any(pins.get(liberty.text(timing.get("related_pin") or "")) == "output"
               for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")):
            found.add(liberty.text(cell.args[0]))
    return found


def library_cells(path):
    if not os.path.exists(path):
        raise AcsentError(f"{path}: Liberty not found")
    with open(path) as handle:
        return re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", handle.read(), re.M)


def library_corner(path):
    """The kit's corner at which a written library holds, from its header, so that its paths run there."""
    return corner_of_header(liberty.shipped_header(None, paths=[path]), path)


def library_flavour(path):
    flavours = {split_cell_name(cell)[1] for cell in library_cells(path)}
    if len(flavours) != 1:
        raise AcsentError(f"{path}: cells of {len(flavours)} flavours, one expected")
    return flavours.pop()


def flavoured_netlist(source, flavour, folder):
    """A hand netlist with the cells of the library's flavour."""
    if not os.path.exists(source):
        raise AcsentError(f"{source}: netlist not found")
    with open(source) as handle:
        text = handle.read()
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, os.path.basename(source))
    with open(path, "w") as handle:
        handle.write(re.sub(r"\b(\w+)_ASAP7_75t_(?:R|L|SL)\b", rf"\1_ASAP7_75t_{flavour}", text))
    return path


def absent_cells(netlist, cells, rows, corner="tt", pending=PENDING):
    """Why a netlist is not timed on a library that lacks some of its cells, or "" when the library holds them all.

    Each absent cell needs its row acsent:liberty:CELL/CORNER/present in the pending list, or the check fails.
    """
    absent = sorted({instance.cell for instance in read_netlist(netlist).instances} - set(cells))
    if not absent:
        return ""
    keys = {cell: present_key(cell, corner) for cell in absent}
    unlisted = [keys[cell] for cell in absent if cell not in not_present(rows, corner)]
    if unlisted:
        raise AcsentError(f"the library holds no {', '.join(absent)}, and {pending} has no row "
                          f"{', '.join(unlisted)}, so the design cannot be timed")
    reasons = dict(rows)
    return "; ".join(f"the library holds no {cell}, which {pending} lists ({key}: {reasons[key]})"
                     for cell, key in keys.items())


def mapped_netlist(library, stem, name, build):
    """The netlist that acsent.mapping wrote for this library, refused when stale or mapped from another file."""
    folder = os.path.join(build, "mapping", stem, name)
    netlist, script = os.path.join(folder, f"{name}.v"), os.path.join(folder, "map.ys")
    rerun = f"run python -m acsent.mapping {library} first"
    if not os.path.exists(netlist) or not os.path.exists(script):
        raise AcsentError(f"{netlist}: no mapped netlist, {rerun}")
    with open(script) as handle:
        words = handle.readline().split()
    if words[-1:] != [os.path.abspath(library)]:
        raise AcsentError(f"{netlist} was mapped onto {words[-1] if words else 'an unknown library'}, {rerun}")
    if os.path.getmtime(netlist) < os.path.getmtime(library):
        raise AcsentError(f"{netlist} is older than {library}, {rerun}")
    return netlist


def library_designs(library, build, rows=(), names=DESIGNS, corner="tt", pending=PENDING):
    """The designs timed on a library. A hand netlist with cells the library lacks is one design, not timed."""
    stem = os.path.splitext(os.path.basename(library))[0]
    flavour = library_flavour(library)
    cells = library_cells(library)
    designs = []
    for name in names:
        if name in HAND:
            source, load = HAND[name]
            netlist = flavoured_netlist(source, flavour, os.path.join(build, "paths", stem, name))
        else:
            netlist, load = mapped_netlist(library, stem, name, build), LOAD_FF
        design = Design(library, stem, name, netlist, load)
        designs.append(design)
        if name in HAND:
            try:
                design.untimed = absent_cells(netlist, cells, rows, corner, pending)
            except AcsentError as error:
                design.problems.append(str(error))
        if name in SPEF_DESIGNS and not design.untimed and not design.problems:
            designs.append(Design(library, stem, name, netlist, load, spef=True))
    return designs


def short_cell(cell):
    match = KIT_SUFFIX.match(cell)
    return match.group("base") if match else cell


def time_sensitised(checks, sections, order, functions):
    """Arrivals of each check under case analysis, held against the edge that the cell logic gives."""
    for check in checks:
        try:
            high = evaluate(order, functions, {**check.state, check.path.launch: 1})
            output_edge = "rise" if high[check.path.output] else "fall"
            for edge in ("rise", "fall"):
                timed = parse_one_path(section(sections, f"path {check.number} {edge}"))
                anyway = parse_one_path(section(sections, f"path {check.number} {edge} any"))
                if timed.through() != check.path.through() or timed.launch_edge != edge:
                    raise AcsentError(f"OpenSTA timed another path under case analysis for the {edge} launch edge")
                expected = output_edge if edge == "rise" else OTHER_EDGE[output_edge]
                if timed.output_edge != expected:
                    raise AcsentError(f"OpenSTA gives the {edge} launch edge a {timed.output_edge} output, "
                                      f"the cell logic a {expected} output")
                check.timed[edge] = (timed.arrival, timed.output_edge)
                check.any_state[edge] = anyway.arrival
        except AcsentError as error:
            check.problems.append(str(error))


def prepare(design, corner, thresholds, build, study=False):
    """Worst paths and the SDF round trip, then per path a sensitising state, its case-analysis timing and its deck."""
    outcome = Outcome(design, warnings=[] if study else None)
    folder = design.folder(build)
    os.makedirs(folder, exist_ok=True)
    netlist = read_netlist(design.netlist)
    cells = cell_logic(instance.cell for instance in netlist.instances)
    functions = {cell: logic for cell, (_, logic) in cells.items()}
    order = instance_order(netlist, functions)
    held = port_timed_cells(design.library)
    environment = {"ACSENT_LIB": os.path.abspath(design.library), "ACSENT_NETLIST": os.path.abspath(design.netlist),
                   "ACSENT_TOP": netlist.top, "ACSENT_SLEW": f"{design.slew_ps:g}",
                   "ACSENT_LOAD": f"{design.load_ff:g}", "ACSENT_PATHS": str(REPORTED_PATHS),
                   "ACSENT_SDF": os.path.abspath(os.path.join(folder, f"{netlist.top}.sdf"))}

    # lumped wires into SPEF
    parasitics = None
    if design.spef:
        wire = read_wire_model()
        parasitics = wire_parasitics(netlist, functions, wire)
        spef = os.path.join(folder, f"{netlist.top}.spef")
        with open(spef, "w") as handle:
            handle.write(spef_text(netlist, parasitics, wire))
        environment["ACSENT_SPEF"] = os.path.abspath(spef)
        outcome.spef = (f"{spef}, {len(parasitics)} nets, {wire.microns_per_fanout:g} um of {wire.layer} a fanout at "
                        f"{wire.ohm_per_micron:g} ohm/um and {wire.ff_per_micron:g} fF/um from {wire.source}")

    # startpoints, worst paths and SDF round trip
    sections = run_sta("worst.tcl", environment, warnings=outcome.warnings)
    outcome.scan = parse_startpoints(section(sections, "startpoints"))
    before, after = parse_arrivals(sections, "before"), parse_arrivals(sections, "after")
    outcome.sdf = (*sdf_change(before, after), len(before))
    if outcome.scan[1]:
        return outcome
    paths = worst_paths(parse_paths(section(sections, "worst")))

    # sensitising states
    for number, path in enumerate(paths, 1):
        check = Check(number, path, ", ".join(f"{short_cell(netlist.instance(name).cell)} {entry}"
                                              for name, entry, _ in path.stages))
        try:
            check.state = sensitising_state(netlist, functions, path, order, held)
        except AcsentError as error:
            check.problems.append(str(error))
        outcome.checks.append(check)

    # case analysis and decks
    sensitised = [check for check in outcome.checks if check.state is not None]
    if not sensitised:
        return outcome
    cases = os.path.join(folder, "cases.tcl")
    with open(cases, "w") as handle:
        handle.write(cases_tcl(sensitised))
    sections = run_sta("sensitised.tcl", {**environment, "ACSENT_CASES": os.path.abspath(cases)},
                       warnings=outcome.warnings)
    time_sensitised(sensitised, sections, order, functions)
    # every net of the design must settle between the edges, so the wait follows the slowest path reported
    wait = (1.5 * paths[0].arrival + 50) * PICO
    for check in sensitised:
        if not check.problems:
            check.deck = render_path_deck(netlist, cells, order, check.path, check.state, corner, thresholds,
                                          design.slew_ps, design.load_ff, wait, parasitics)
    return outcome


def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def state_text(state):
    return " ".join(f"{port}={value}" for port, value in state.items()) if state else "none"


def largest_error(outcomes):
    """The row of largest error in %, as (|%|, design label, path number, launch edge)."""
    largest = None
    for outcome in outcomes:
        for check in outcome.checks:
            for row in check.rows():
                if largest is None or abs(row[5]) > largest[0]:
                    largest = (abs(row[5]), outcome.design.label, check.number, row[0])
    return largest


def failures(outcome, judged=True):
    """FAIL lines of a design. A scratch study is not judged against the path bound, and reports its errors."""
    name = outcome.design.label
    if outcome.untimed:
        return []
    found = [f"FAIL {name}: {problem}" for problem in outcome.problems]
    if outcome.sdf is None and not outcome.problems:
        found.append(f"FAIL {name}: no SDF round trip")
    if outcome.sdf is not None and outcome.sdf[0] > SDF_PICOSECONDS:
        found.append(f"FAIL {name}: the SDF read back moves an arrival by {outcome.sdf[0]:.3f} ps")
    if outcome.scan is None and not outcome.problems:
        found.append(f"FAIL {name}: no startpoint scan")
    ends = {}
    for endpoint, pin in outcome.scan[1] if outcome.scan else []:
        ends.setdefault(pin, []).append(endpoint)
    found += [f"FAIL {name}: paths to {spoken(endpoints)} start at the cell pin {pin}, not at a port, "
              f"on {outcome.design.library}" for pin, endpoints in ends.items()]
    for check in outcome.checks:
        found += [f"FAIL {name} path {check.number} ({check.path.label}): {problem}" for problem in check.problems]
        if not check.problems and not check.rows():
            found.append(f"FAIL {name} path {check.number} ({check.path.label}): not simulated")
        for edge, _, _, _, _, share, within in check.rows():
            if judged and not within:
                found.append(f"FAIL {name} path {check.number} ({check.path.label}), {edge} launch edge: "
                             f"{share:+.2f} % against ngspice, bound {PATH_PERCENT:g} %")
    return found


def report(outcomes, command, wall, simulations, pending=PENDING, study=False, corners=("tt",)):
    at = " and ".join(dict.fromkeys(corner.upper() for corner in corners))
    title = f"Scratch study of timed paths at {at}" if study else f"Timed paths at {at}"
    lines = [f"# {title}", "", f"Made by `{command}` at commit {commit()}.", "",
             f"The {PATH_COUNT} worst paths of each design by OpenSTA, both launch edges, timed again with "
             f"`set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice "
             f"under truncation-error control (trtol=0.2) with a {STEP_PS:g} ps step cap.", ""]
    if study:
        lines += ["The libraries are scratch libraries that `acsent lib` writes beside each released one, holding the "
                  "cells it leaves out for another output's load: with their tables for equal loads on every output "
                  "(equal_load), and in the kit's form with timing groups from the output port and from each input "
                  "only where that port holds (kit_form). They are never released. Errors against ngspice are "
                  f"reported and not judged against the {PATH_PERCENT:g} % bound, and OpenSTA's warnings are listed "
                  "instead of failing the run.", ""]
    for outcome in outcomes:
        design = outcome.design
        lines += [f"## {design.label}", ""]
        if outcome.untimed:
            twin = " with or without SPEF" if design.name in SPEF_DESIGNS else ""
            lines += [f"Not timed{twin}, because {outcome.untimed}.", ""]
        if outcome.checks or outcome.sdf or outcome.scan:
            lines += [f"{design.netlist}, input slew {design.slew_ps:g} ps, {design.load_ff:g} fF on every output.", ""]
        if outcome.checks:
            lines += ["| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | "
                      "OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |", "|---" * 11 + "|"]
        for check in outcome.checks:
            path = check.path
            for edge, output_edge, timed, simulated, error, share, _ in check.rows():
                lines.append(f"| {check.number} | {path.launch} | {edge} | {path.output} {output_edge} | "
                             f"{check.cells} | {state_text(check.state)} | {check.any_state[edge]:.3f} | "
                             f"{timed:.3f} | {simulated:.3f} | {error:+.3f} | {share:+.2f} |")
            if not check.rows():
                lines.append(f"| {check.number} | {path.launch} | | {path.output} | {check.cells} | "
                             f"{state_text(check.state)} | | | | | |")
        if outcome.checks:
            lines.append("")
        if outcome.sdf is not None:
            change, pin, key, count = outcome.sdf
            where = f" ({key.replace('_', ' ')} at {pin})" if pin else ""
            lines.append(f"SDF written and read back with no warning: min and max arrivals at {count} pins, "
                         f"largest change {change:.3f} ps{where}, bound {SDF_PICOSECONDS:g} ps.")
        if outcome.spef:
            lines.append(f"SPEF read with no warning: {outcome.spef}.")
        if outcome.scan is not None:
            count, starts = outcome.scan
            pins = sorted({pin for _, pin in starts})
            lines.append(f"Startpoints scanned at every endpoint ({count}): " + (
                f"paths start at the cell pins {spoken(pins)}." if pins else "every one a port."))
        if outcome.warnings is not None:
            counted = {}
            for warning in outcome.warnings:
                # the library was handed to OpenSTA by its absolute path
                warning = warning.replace(os.path.abspath(design.library), design.library)
                counted[warning] = counted.get(warning, 0) + 1
            lines.append(f"OpenSTA printed {len(outcome.warnings)} warnings" + (":" if counted else "."))
            lines += [f"- {warning}" + (f" ({count} times)" if count > 1 else "") for warning, count in counted.items()]
        lines.append("")
    largest = largest_error(outcomes)
    if largest:
        lines += [f"Largest error {largest[0]:.2f} % ({largest[1]} path {largest[2]}, {largest[3]} launch edge).", ""]
    timepoints = sum(check.simulated["timepoints"] for o in outcomes for check in o.checks if check.simulated)
    lines += [f"{simulations} ngspice runs, {timepoints} timepoints, wall time {wall:.0f} s.", ""]
    found = [line for outcome in outcomes for line in failures(outcome, judged=not study)]
    if not outcomes:
        found.append("FAIL: no library")
    lines += found
    untimed = [outcome.design.label for outcome in outcomes if outcome.untimed]
    if study and not found:
        lines.append("DONE: every design timed and simulated, errors reported and not judged")
    elif not found:
        lines.append(f"PASS: every path and launch edge within {PATH_PERCENT:g} % of ngspice, "
                     f"every startpoint a port, every SDF read back unchanged"
                     + (f", with {', '.join(untimed)} not timed as {pending} lists" if untimed else ""))
    return "\n".join(lines), not found


def main(argv=None):
    from acsent.characterise import corner_thresholds
    parser = argparse.ArgumentParser(prog="python -m acsent.paths", description="worst paths of the hand and mapped "
                                     "designs in OpenSTA against ngspice")
    parser.add_argument("libraries", nargs="*", metavar="LIB", default=list(LIBRARIES))
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=pool.worker_count, default=pool.usable_cores())
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--designs", nargs="+", choices=DESIGNS, default=list(DESIGNS))
    parser.add_argument("--study", action="store_true",
                        help="scratch libraries: keep OpenSTA's warnings and report errors without the path bound")
    args = parser.parse_args(argv)
    command = " ".join(["python -m acsent.paths", *(sys.argv[1:] if argv is None else argv)]).strip()
    started = time.time()
    try:
        with open(args.pending) as handle:
            rows = read_rows(handle.read())
    except (OSError, AcsentError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    outcomes, corners = [], []
    for library in args.libraries:
        try:
            corner = library_corner(library)
            corners.append(corner.name)
            designs = library_designs(library, args.build, rows, args.designs, corner.name, args.pending)
            thresholds = corner_thresholds(library_flavour(library), corner)
        except AcsentError as error:
            stem = os.path.splitext(os.path.basename(library))[0]
            outcomes.append(Outcome(Design(library, stem, "designs", library, LOAD_FF), problems=[str(error)]))
            continue
        for design in designs:
            if design.untimed:
                print(f"{design.label} is not timed, because {design.untimed}", file=sys.stderr)
                outcomes.append(Outcome(design, untimed=design.untimed))
                continue
            if design.problems:
                outcomes.append(Outcome(design, problems=list(design.problems)))
                continue
            try:
                outcomes.append(prepare(design, corner, thresholds, args.build, args.study))
            except AcsentError as error:
                outcomes.append(Outcome(design, problems=[str(error)]))

    checks = [check for outcome in outcomes for check in outcome.checks if check.deck is not None]
    results = simulate_decks([check.deck for check in checks], args.workers, os.path.join(args.build, "runs"))
    for index, check in enumerate(checks):
        ok, payload = results[index]
        if ok:
            check.simulated = payload
        else:
            check.problems.append(payload)
    text, passed = report(outcomes, command, time.time() - started, len(checks), args.pending, args.study,
                          corners or ("tt",))
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
