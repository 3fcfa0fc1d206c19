import itertools
import os
import re
from dataclasses import dataclass

from acsent import constants, liberty, sequential
from acsent.corners import corner_of_header
from acsent.errors import AcsentError
from acsent.logic import HIGH, LOW
from acsent.netlist import read_cell, split_cell_name, topology

SIDE_INPUT_LIMIT = 16

IDENTIFIER = r"[A-Za-z_][\w$]*"
# tied inputs, held at a rail
CONSTANTS = {"1'b0": 0, "1'b1": 1}
NET = rf"(?:{IDENTIFIER}(?:\[\d+\])?|1'b[01])"
INSTANCE = re.compile(rf"(?P<cell>{IDENTIFIER})\s+(?P<name>{IDENTIFIER})\s*\((?P<pins>.*)\)", re.S)
CONNECTION = re.compile(rf"\.(?P<pin>{IDENTIFIER})\s*\(\s*(?P<net>{NET})\s*\)")
DECLARATION = re.compile(rf"(?:\[\s*(?P<high>\d+)\s*:\s*(?P<low>\d+)\s*\])?"
                         rf"\s*(?P<names>{IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)")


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
    drivers = {net: None for net in (*netlist.inputs, *CONSTANTS)}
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
            if net in CONSTANTS:
                raise AcsentError(f"{netlist.path}: {instance.name}/{pin} drives the constant {net}")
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

    order, placed, remaining = [], {*netlist.inputs, *CONSTANTS}, list(netlist.instances)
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
    values = {**CONSTANTS, **assignment}
    for instance in order:
        function = functions[instance.cell]
        pins = {pin: values[instance.pins[pin]] for pin in function.inputs}
        for pin in function.outputs:
            values[instance.pins[pin]] = cell_value(function, pin, pins)
    return values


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


@dataclass
class Register:
    """A flip-flop of a mapped netlist with the storage read from its transistors."""
    instance: Instance
    netlist: object
    storage: object
    network: object

    @property
    def data(self):
        return self.instance.pins[self.storage.data[0]]

    @property
    def clock(self):
        return self.instance.pins[self.storage.clock]

    def outputs(self):
        return {pin: self.instance.pins[pin] for pin in self.storage.outputs}

    def captured(self, value):
        """Output nets after the capturing edge with the data at value (0, 1 or None for unknown)."""
        if value is None:
            return {net: None for net in self.outputs().values()}
        stored = self.storage.captured[(value,)]
        return {net: int(stored[pin] == HIGH) for pin, net in self.outputs().items()}

    def internal(self, value):
        """Switch-level value of every net of the cell once it has captured value and the clock has gone back."""
        shut = {self.storage.clock: 1 - self.storage.active, self.storage.data[0]: value}
        opened = {**shut, self.storage.clock: self.storage.active}
        values = sequential.settle(self.network, sequential.settle(self.network, {}, shut), opened)
        values = sequential.settle(self.network, values, shut)
        outputs = {pin: values.get(pin) for pin in self.storage.outputs}
        if outputs != {pin: self.storage.captured[(value,)][pin] for pin in self.storage.outputs}:
            raise AcsentError(f"{self.instance.name} ({self.instance.cell}) does not hold {value} at switch level")
        return values


def storage_cells(cells):
    """Kit netlist and storage of each sequential cell. A latch, or a flip-flop with more than one data input or with
    a set or reset, is refused, because a register is loaded and launched by its clock edge alone."""
    found = {}
    for cell in sorted(set(cells)):
        netlist = read_cell(cell)
        storage = sequential.derive(netlist)
        if storage.kind != "ff" or len(storage.data) != 1 or storage.controls:
            raise AcsentError(f"{cell} is a {storage.kind} with data {', '.join(storage.data)} and "
                              f"{len(storage.controls)} set or reset inputs, and only a flip-flop with one data input "
                              "and no set or reset is timed")
        found[cell] = (netlist, storage)
    return found


def registered_netlist(netlist, sequential_cells):
    """The registers of a mapped netlist, its logic cells and the clock port, refused unless every register is
    clocked from one input port on the same edge."""
    storages = storage_cells(instance.cell for instance in netlist.instances if instance.cell in sequential_cells)
    registers = []
    for instance in netlist.instances:
        if instance.cell in storages:
            cell_netlist, storage = storages[instance.cell]
            network, _ = sequential.cell_stages(topology(cell_netlist))
            registers.append(Register(instance, cell_netlist, storage, network))
    if not registers:
        raise AcsentError(f"{netlist.path}: no register")
    clocks = {(register.clock, register.storage.active) for register in registers}
    if len(clocks) != 1 or next(iter(clocks))[0] not in netlist.inputs:
        raise AcsentError(f"{netlist.path}: the registers are clocked by {len(clocks)} nets or edges, or not from an "
                          "input port")
    logic = Netlist(netlist.path, netlist.top, [], [], [i for i in netlist.instances if i.cell not in storages])
    cells = cell_logic(instance.cell for instance in logic.instances)
    clock = registers[0].clock
    logic.inputs = [port for port in netlist.inputs if port != clock]
    logic.inputs += [net for register in registers for net in register.outputs().values()]
    return registers, logic, cells, clock


def fan_in(logic, functions, net):
    """The cone of logic cells that drives a net, as a netlist whose inputs are the ports and register outputs it
    reads, in the order of the logic netlist's inputs."""
    drivers = {instance.pins[pin]: instance for instance in logic.instances
               for pin in functions[instance.cell].outputs}
    kept, reads, frontier = set(), set(), [net]
    while frontier:
        here = frontier.pop()
        instance = drivers.get(here)
        if instance is None:
            if here not in logic.inputs:
                raise AcsentError(f"{logic.path}: net {here} is driven by neither a cell nor a port nor a register")
            reads.add(here)
        elif instance.name not in kept:
            kept.add(instance.name)
            frontier += [instance.pins[pin] for pin in functions[instance.cell].inputs]
    return Netlist(logic.path, logic.top, [port for port in logic.inputs if port in reads], [net],
                   [instance for instance in logic.instances if instance.name in kept])


def capture(registers, order, functions, inputs, stored):
    """Register outputs after one capturing edge, from the input ports and the register outputs before it."""
    values = evaluate(order, functions, {**inputs, **stored})
    found = {}
    for register in registers:
        found.update(register.captured(values.get(register.data)))
    return found


def steady_state(registers, logic, order, functions, inputs):
    """Register outputs that the held inputs bring back at every edge, found from unknown registers."""
    stored = {net: None for register in registers for net in register.outputs().values()}
    for _ in range(len(registers) + 1):
        following = capture(registers, order, functions, inputs, stored)
        if following == stored and None not in stored.values():
            return stored
        stored = following
    raise AcsentError(f"{logic.path}: the registers do not settle to known values with the inputs held")


def loading_inputs(registers, logic, order, functions, wanted, held):
    """Input port values from which one edge loads registers with the wanted outputs, the ports in held at their
    values and the others at 0 where they do not matter; searched over the ports that reach a wanted register."""
    outputs = {net for register in registers for net in register.outputs().values()}
    ports = [port for port in logic.inputs if port not in outputs]
    reaching = set()
    for register in registers:
        if set(register.outputs().values()) & set(wanted):
            reaching.update(fan_in(logic, functions, register.data).inputs)
    free = [port for port in ports if port in reaching and port not in held]
    if len(free) > SIDE_INPUT_LIMIT:
        raise AcsentError(f"{logic.path}: {len(free)} inputs load the registers, more than the {SIDE_INPUT_LIMIT} "
                          "searched")
    unknown = dict.fromkeys(outputs)
    for bits in itertools.product((0, 1), repeat=len(free)):
        inputs = {**dict.fromkeys(ports, 0), **held, **dict(zip(free, bits))}
        loaded = capture(registers, order, functions, inputs, unknown)
        if all(loaded[net] == value for net, value in wanted.items()):
            return inputs
    raise AcsentError(f"{logic.path}: no value of the input ports loads the registers with "
                      + " ".join(f"{net}={value}" for net, value in wanted.items()) + " in one clock edge")
