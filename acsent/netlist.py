import functools
import os
import re
import tomllib
from dataclasses import dataclass, field

from acsent.errors import AcsentError

FLAVOURS = ("R", "L", "SL")
KIT_SUFFIX = re.compile(r"^(?P<base>.+)_ASAP7_75t_(?P<flavour>R|L|SL)$")
RESISTOR_FLOOR = 0.05
# every device of the kit's three netlist files has a 20 nm gate (tests/test_netlist.py reads them all), and the
# BSIM-CMG model cards of 7nm_TT/SS/FF.pm state no lmin or lmax, so that is the range a device may take
LENGTH_RANGE = (20e-9, 20e-9)
LENGTH_TOLERANCE = 1e-3

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgta])?[a-zA-Z]*", text.strip(), re.I)
    if not match:
        raise AcsentError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def split_cell_name(cell):
    match = KIT_SUFFIX.match(cell)
    if not match:
        raise AcsentError(f"{cell}: not an ASAP7 7.5-track cell name (NAME_ASAP7_75t_R, _L or _SL)")
    return match.group("base"), match.group("flavour")


def locked_cells(path):
    try:
        with open(path, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise AcsentError(f"{path}: no [library] cells ({error})")
    if not cells:
        raise AcsentError(f"{path}: the cell list is empty")
    return cells


def kit_netlist(cell, kind="sp"):
    _, flavour = split_cell_name(cell)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AcsentError("PDK_ROOT is not set")
    return os.path.join(root, "asap7", "netlist", f"asap7sc7p5t_28_{flavour}.{kind}")


@dataclass
class Element:
    name: str
    kind: str
    nodes: list
    model: str = ""
    value: float = 0.0
    params: dict = field(default_factory=dict)
    where: str = ""
    fault: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    text: list


def logical_lines(lines):
    """Join continuation lines and strip comments, keeping the source line of each statement."""
    return numbered_statements(enumerate(lines, 1))


def numbered_statements(numbered):
    statement, start = None, 0
    for number, raw in numbered:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            if statement is None:
                raise AcsentError(f"line {number}: continuation with no statement before it")
            statement += " " + line[1:]
            continue
        if statement is not None:
            yield start, statement
        statement, start = None, number
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        statement = line
    if statement is not None:
        yield start, statement


def strip_inline(statement):
    return re.split(r"\s\$|^\$|\s;", statement, maxsplit=1)[0].strip()


def parse_element(number, statement):
    words = strip_inline(statement).split()
    name = words[0]
    letter = name[0].upper()
    if letter == "M":
        positional = [w for w in words[1:] if "=" not in w]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        if len(positional) != 5:
            raise AcsentError(f"line {number}: transistor {name} needs drain, gate, source, bulk and model")
        # a bad device refuses the cell that holds it, when that cell is read, and not the other cells of the file
        try:
            check_device(number, name, params)
            fault = ""
        except AcsentError as error:
            fault = str(error)
        return Element(name, "M", positional[:4], model=positional[4].lower(), params=params, where=str(number),
                       fault=fault)
    if letter in "RC":
        if len(words) < 4:
            raise AcsentError(f"line {number}: {name} needs two nodes and a value")
        return Element(name, letter, words[1:3], value=parse_value(words[3]))
    if letter == "X":
        positional = [w for w in words[1:] if "=" not in w]
        if len(positional) < 2:
            raise AcsentError(f"line {number}: instance {name} has no subcircuit")
        return Element(name, "X", positional[:-1], model=positional[-1])
    raise AcsentError(f"line {number}: element {name} is not a transistor, resistor, capacitor or instance")


def check_device(where, name, params):
    """A transistor's fin count and gate length, refused with the line and device named."""
    def number(key, shown):
        if key not in params:
            raise AcsentError(f"{where}: transistor {name} has no {shown}")
        try:
            return parse_value(params[key])
        except AcsentError:
            raise AcsentError(f"{where}: transistor {name}: {shown}={params[key]} is not a number")

    fins = number("nfin", "nfin")
    if fins < 1 or fins != int(fins):
        raise AcsentError(f"{where}: transistor {name}: nfin={params['nfin']}, where a fin count is a whole number of "
                          "one or more")
    length = number("l", "L")
    low, high = LENGTH_RANGE
    if not low * (1 - LENGTH_TOLERANCE) <= length <= high * (1 + LENGTH_TOLERANCE):
        raise AcsentError(f"{where}: transistor {name}: L={params['l']} ({length * 1e9:g} nm) lies outside "
                          f"{low * 1e9:g} nm to {high * 1e9:g} nm, the gate lengths that the kit's cells use, since the "
                          "kit's model cards state no lmin or lmax")


@functools.lru_cache(maxsize=8)
def _indexed_lines(path, size, modified):
    """The file's lines with the number and name of every .subckt line and the number of every .ends line."""
    with open(path) as handle:
        lines = handle.readlines()
    marks = []
    for number, line in enumerate(lines, 1):
        head = line[:8].lower()
        if head.startswith(".subckt"):
            words = line.split()
            marks.append((number, words[1] if len(words) > 1 else None))
        elif head.startswith(".ends"):
            marks.append((number, ".ends"))
    return lines, marks


def wanted_lines(path, wanted):
    """Numbered lines of the file without the bodies of subcircuits that are not wanted, so a kit file of a few
    hundred cells reads in the time of the cells asked for. A left-out body counts as one blank line, which ends
    a statement as the body would."""
    status = os.stat(path)
    lines, marks = _indexed_lines(os.path.realpath(path), status.st_size, status.st_mtime_ns)
    numbered, position, keep = [], 1, True
    for number, name in marks:
        if keep:
            numbered.extend((n, lines[n - 1]) for n in range(position, number))
        elif number > position:
            numbered.append((position, "\n"))
        numbered.append((number, lines[number - 1]))
        keep = name == ".ends" or name is None or wanted(name)
        position = number + 1
    if keep:
        numbered.extend((n, lines[n - 1]) for n in range(position, len(lines) + 1))
    elif len(lines) >= position:
        numbered.append((position, "\n"))
    return numbered


def read_subcircuits(path, wanted):
    """Read the subcircuits for which wanted(name) is true, with their raw text."""
    if not os.path.exists(path):
        raise AcsentError(f"{path}: netlist not found")
    found = {}
    current = None
    for number, statement in numbered_statements(wanted_lines(path, wanted)):
        words = strip_inline(statement).split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise AcsentError(f"{path}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise AcsentError(f"{path}:{number}: .subckt with no name")
            name = words[1]
            if wanted(name):
                current = Subcircuit(name, [w for w in words[2:] if "=" not in w], [], [])
                current.text.append(statement)
            else:
                current = Subcircuit(name, [], [], None)
            continue
        if head == ".ends":
            if current is None:
                raise AcsentError(f"{path}:{number}: .ends with no .subckt")
            if current.text is not None:
                current.text.append(".ends")
                found[current.name] = current
            current = None
            continue
        if current is None or current.text is None:
            continue
        if head.startswith("."):
            current.text.append(statement)
            continue
        current.elements.append(parse_element(f"{path}:{number}", statement))
        current.text.append(statement)
    if current is not None:
        raise AcsentError(f"{path}: subcircuit {current.name} has no .ends")
    return found


@dataclass
class CellNetlist:
    cell: str
    source: str
    top: Subcircuit
    children: dict

    @property
    def ports(self):
        return list(self.top.ports)


def read_cell(cell, path=None, kind="sp"):
    split_cell_name(cell)
    path = path or kit_netlist(cell, kind)
    prefix = f"PM_{cell}%"
    found = read_subcircuits(path, lambda name: name == cell or name.startswith(prefix))
    if cell not in found:
        raise AcsentError(f"{cell}: no such subcircuit in {path}")
    top = found.pop(cell)
    for element in top.elements:
        if element.kind == "X" and element.model not in found:
            raise AcsentError(f"{cell}: instance {element.name} names {element.model}, which {path} does not hold")
    return CellNetlist(cell, path, top, found)


@dataclass
class Transistor:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    fins: int
    model: str
    bulk: str = ""
    where: str = ""


class UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def flatten(netlist):
    """Flatten the parasitic subcircuits into (transistors, resistor pairs) on top-level names."""
    transistors, resistors = [], []

    def walk(subcircuit, mapping, path):
        local = lambda node: mapping.get(node, f"{path}{node}")
        for element in subcircuit.elements:
            nodes = [local(n) for n in element.nodes]
            if element.fault:
                raise AcsentError(element.fault)
            if element.kind == "M":
                model = element.model
                if model.startswith("nmos"):
                    polarity = "n"
                elif model.startswith("pmos"):
                    polarity = "p"
                else:
                    raise AcsentError(f"{netlist.cell}: transistor {element.name} has unknown model {model}")
                fins = int(parse_value(element.params["nfin"]))
                transistors.append(Transistor(f"{path}{element.name}", polarity, nodes[0], nodes[1], nodes[2], fins,
                                              model, nodes[3], element.where))
            elif element.kind == "R":
                resistors.append((nodes[0], nodes[1]))
            elif element.kind == "X":
                child = netlist.children[element.model]
                if len(child.ports) != len(nodes):
                    raise AcsentError(f"{netlist.cell}: {element.name} connects {len(nodes)} nodes to {len(child.ports)} ports")
                walk(child, dict(zip(child.ports, nodes)), f"{path}{element.name}.")

    walk(netlist.top, {p: p for p in netlist.top.ports}, "")
    return transistors, resistors


@dataclass
class Topology:
    cell: str
    ports: list
    inputs: list
    outputs: list
    transistors: list


def topology(netlist):
    """Transistors on merged nets: every resistor shorted, capacitors dropped, nets named by port or device node."""
    transistors, resistors = flatten(netlist)
    merge = UnionFind()
    for first, second in resistors:
        merge.union(first, second)
    ports = netlist.ports
    names = {}
    for port in ports:
        root = merge.find(port)
        if root in names and names[root] != port:
            raise AcsentError(f"{netlist.cell}: ports {names[root]} and {port} are shorted")
        names[root] = port
    candidates = {}
    for device in transistors:
        for node in (device.drain, device.gate, device.source):
            root = merge.find(node)
            if root not in names:
                candidates.setdefault(root, set()).add(node)
    for root, nodes in candidates.items():
        top_level = sorted(n for n in nodes if "." not in n) or sorted(nodes)
        names[root] = top_level[0]
    net = lambda node: names.get(merge.find(node), node)
    merged = [Transistor(d.name, d.polarity, net(d.drain), net(d.gate), net(d.source), d.fins, d.model, net(d.bulk),
                         d.where) for d in transistors]
    for device in merged:
        rail = "VSS" if device.polarity == "n" else "VDD"
        if device.bulk != rail:
            raise AcsentError(f"{device.where or netlist.cell}: transistor {device.name} ({device.model}) of "
                              f"{netlist.cell} has its bulk on {device.bulk}, "
                              f"not on {rail}; the kit's model takes the bulk as a terminal (bulkmod = 1)")
    supplies = {"VDD", "VSS"}
    missing = supplies - set(ports)
    if missing:
        raise AcsentError(f"{netlist.cell}: no supply port {', '.join(sorted(missing))}")
    channel = {n for d in merged for n in (d.drain, d.source)}
    gates = {d.gate for d in merged}
    signal = [p for p in ports if p not in supplies]
    outputs = [p for p in signal if p in channel]
    inputs = [p for p in signal if p not in channel]
    for port in inputs:
        if port not in gates:
            raise AcsentError(f"{netlist.cell}: port {port} reaches no transistor")
    return Topology(netlist.cell, ports, sorted(inputs), sorted(outputs), merged)


def simulation_copy(netlist):
    """The subcircuits as ngspice with the OSDI BSIM-CMG model runs them."""
    out = []
    for subcircuit in list(netlist.children.values()) + [netlist.top]:
        for statement in subcircuit.text:
            out.append(simulation_statement(statement))
        out.append("")
    return "\n".join(out) + "\n"


def simulation_statement(statement):
    body = strip_inline(statement)
    words = body.split()
    if not words:
        return body
    letter = words[0][0].upper()
    if letter == "M":
        kept = [w for w in words if not w.lower().startswith("w=")]
        return "N" + kept[0][1:] + " " + " ".join(kept[1:]) if kept[0][0] in "Mm" else " ".join(kept)
    if letter == "R" and len(words) >= 4:
        # raise micro-ohm resistors, which stall the operating point, to the floor signoff also uses
        if parse_value(words[3]) < RESISTOR_FLOOR:
            words[3] = f"{RESISTOR_FLOOR:g}"
        return " ".join(words[:4])
    if letter == "C" and len(words) >= 4:
        return " ".join(words[:4])
    return body
