import functools
import itertools
import os
import re
from dataclasses import dataclass

from acsent import liberty, newcell, sequential
from acsent.arcs import COMBINATIONAL, derive_arcs, timing_groups
from acsent.errors import AcsentError
from acsent.constants import cell_logic
from acsent.logic import HIGH, LOW, sum_of_products
from acsent.netlist import read_cell
from acsent.stages import StorageLoop
from acsent.simulate import Corner

OPPOSITE_EDGE = {"combinational_rise": "combinational_fall", "combinational_fall": "combinational_rise"}
NO_NON_UNATE_DEFAULT = ("acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' "
                        "defaults into SDF as alike unconditional IOPATH entries (design review DR15)")
IMPOSSIBLE_EDGE = ("the kit's group is for the edge that the output cannot make here, because the related port only "
                   "moves to the value its own stage sets in this state (second review case 3)")

PORT_NOT_WRITTEN = ("an arc from an output port is characterised into the per-cell JSON and left out of the Liberty, "
                    "because OpenSTA warns on a timing group whose related pin is an output port (Warning 1212)")
PORT_LOAD = ("no Liberty form that OpenSTA applies carries the load on the other output: it reads a "
             "related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review "
             "case 1); the per-cell JSON gives the delay's change per fF of extra load on it")


@dataclass
class Finding:
    cell: str
    item: str
    acsent: str
    kit: str
    reason: str = ""

    def line(self):
        text = f"{self.cell} {self.item}: acsent {self.acsent}, kit {self.kit}"
        return text + (f" ({self.reason})" if self.reason else " (no reason known)")


GROUPING = ("the same states with the same sense, grouped differently: the kit merges some states into one when "
            "group and acsent writes a group for each sensitising state (design review DR23)")
LONE_EDGE = ("the only state of the arc that gives this output edge: the kit writes a when group only for a state "
             "that shares its edge with another state of the arc, and carries a state alone on its edge in the "
             "default group, which here holds both edges with the same sense (design review DR23)")
# the output edges that a state's timing_type gives
EDGES = {COMBINATIONAL: {"rise", "fall"}, "combinational_rise": {"rise"}, "combinational_fall": {"fall"}}


@dataclass
class Group:
    """A timing group as the full side states that its when allows: states is None for a default group."""
    output: str
    pin: str
    states: frozenset
    sense: str
    timing_type: str
    when: str = ""
    # the one state of an arc that acsent writes as a group with no when
    implied: frozenset = None

    @property
    def label(self):
        return f"{self.pin}->{self.output} [{self.when or 'default'}]"


def state_key(side):
    return tuple(sorted(side.items()))


def state_label(pin, output, state):
    return f"{pin}->{output} [{' * '.join(p if v else f'!{p}' for p, v in state)}]"


def tokens(text):
    found = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'*&|+^()]|\s+|.", text)
    for token in found:
        if not token.strip():
            yield " "
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'*&|+^()]", token):
            yield token
        else:
            raise AcsentError(f"function {text!r}: unexpected {token!r}")


class Expression:
    """A Liberty function or when expression, read by recursive descent and evaluated on a pin assignment."""

    def __init__(self, text):
        self.text = text
        items = list(tokens(text))
        # juxtaposition is AND in Liberty, so a space between two operands stands for *
        self.items = []
        for index, token in enumerate(items):
            if token != " ":
                self.items.append(token)
                continue
            before = next((t for t in reversed(items[:index]) if t != " "), None)
            after = next((t for t in items[index + 1:] if t != " "), None)
            if before and after and (before in (")", "'") or before[0].isalnum() or before[0] == "_") \
                    and (after in ("(", "!") or after[0].isalnum() or after[0] == "_"):
                self.items.append("*")
        self.position = 0
        self.tree = self.sum()
        if self.position != len(self.items):
            raise AcsentError(f"function {text!r}: unexpected {self.items[self.position]!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise AcsentError(f"function {self.text!r}: ends early")
        self.position += 1
        return token

    def sum(self):
        node = self.xor()
        while self.peek() in ("+", "|"):
            self.take()
            node = ("or", node, self.xor())
        return node

    def xor(self):
        node = self.product()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.product())
        return node

    def product(self):
        node = self.factor()
        while self.peek() in ("*", "&"):
            self.take()
            node = ("and", node, self.factor())
        return node

    def factor(self):
        token = self.take()
        if token == "!":
            node = ("not", self.factor())
        elif token == "(":
            node = self.sum()
            if self.take() != ")":
                raise AcsentError(f"function {self.text!r}: unbalanced parentheses")
        elif token in ("0", "1"):
            node = ("constant", int(token))
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise AcsentError(f"function {self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def pins(self, node=None):
        node = node or self.tree
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self.pins(child) for child in node[1:]))

    def value(self, assignment, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "pin":
            if node[1] not in assignment:
                raise AcsentError(f"function {self.text!r}: pin {node[1]} is not a pin of the cell")
            return assignment[node[1]]
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self.value(assignment, node[1])
        first, second = self.value(assignment, node[1]), self.value(assignment, node[2])
        return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]

    def states(self, pins, node=None):
        """The states over pins (the first pin the most significant bit) in which the expression holds, as the bits
        of one integer, so an expression over nine pins is evaluated once and not 512 times."""
        node = node or self.tree
        count = len(pins)
        every = (1 << (1 << count)) - 1
        kind = node[0]
        if kind == "pin":
            if node[1] not in pins:
                raise AcsentError(f"function {self.text!r}: pin {node[1]} is not a pin of the cell")
            return pin_states(count, count - 1 - pins.index(node[1]))
        if kind == "constant":
            return every if node[1] else 0
        if kind == "not":
            return every & ~self.states(pins, node[1])
        first, second = self.states(pins, node[1]), self.states(pins, node[2])
        return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]

    def product_term(self):
        """The assignment that a when made of one product of literals stands for."""
        side = {}

        def walk(node):
            if node[0] == "and":
                walk(node[1])
                walk(node[2])
            elif node[0] == "pin":
                side[node[1]] = 1
            elif node[0] == "not" and node[1][0] == "pin":
                side[node[1][1]] = 0
            else:
                raise AcsentError(f"when {self.text!r}: not a product of pin literals")

        walk(self.tree)
        return side


def allowed_states(cell, when, side_pins):
    """The full side states over side_pins that a shipped when allows."""
    try:
        expression = Expression(when)
        unknown = expression.pins() - set(side_pins)
        if unknown:
            raise AcsentError(f"names {', '.join(sorted(unknown))}, which is not a side pin of the arc")
    except AcsentError as error:
        raise AcsentError(f"{cell}: shipped when {when!r}: {error}")
    found = []
    allowed = expression.states(list(side_pins))
    for index, bits in enumerate(itertools.product((0, 1), repeat=len(side_pins))):
        if (allowed >> index) & 1:
            found.append(state_key(dict(zip(side_pins, bits))))
    if not found:
        raise AcsentError(f"{cell}: shipped when {when!r} allows no state")
    return frozenset(found)


@functools.lru_cache(maxsize=None)
def pin_states(count, position):
    """The states of count pins in which the pin at bit position is 1, as the bits of one integer."""
    return sum(1 << index for index in range(1 << count) if (index >> position) & 1)


def kit_view(shipped, cell=None):
    """Pin directions, output functions and timing groups of a shipped cell, each group's when read as the full side
    states that it allows."""
    cell = cell or str(shipped.group.args[0]).strip('"')
    directions, functions, groups = {}, {}, []
    for pin in shipped.group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        direction = pin.get("direction")
        if direction is None:
            raise AcsentError(f"{shipped.path}: pin {name} has no direction")
        directions[name] = str(direction)
        function = pin.get("function")
        if function is not None:
            functions[name] = str(function).strip('"')
        for timing in pin.get_groups("timing"):
            related = timing.get("related_pin")
            sense = timing.get("timing_sense")
            if related is None or sense is None:
                raise AcsentError(f"{shipped.path}: a timing group of pin {name} has no related_pin or timing_sense")
            timing_type = str(timing.get("timing_type") or COMBINATIONAL)
            groups.append((name, str(related).strip('"'), timing.get("when"), str(sense), timing_type))
    inputs = sorted(pin for pin, direction in directions.items() if direction == "input")
    expanded = []
    for output, related, when, sense, timing_type in groups:
        if when is None:
            expanded.append(Group(output, related, None, sense, timing_type))
            continue
        text = str(when).strip('"')
        side_pins = [pin for pin in inputs if pin != related]
        expanded.append(Group(output, related, allowed_states(cell, text, side_pins), sense, timing_type, text))
    return directions, functions, expanded


def acsent_view(logic):
    groups = []
    arcs = derive_arcs(logic)
    for arc in arcs:
        for group in timing_groups(arc):
            states = frozenset([state_key(group.state.side)]) if group.state else None
            when = " * ".join(p if v else f"!{p}" for p, v in group.state.side.items()) if group.state else ""
            implied = frozenset([state_key(arc.states[0].side)]) if len(arc.states) == 1 and arc.states[0].side \
                else None
            groups.append(Group(arc.output, arc.pin, states, group.sense, group.timing_type, when, implied))
    return groups, {(a.output, a.pin): a for a in arcs}


def state_text(assignment):
    return " ".join(f"{pin}={value}" for pin, value in assignment.items())


def compare_functions(cell, logic, functions):
    findings = []
    for output in logic.outputs:
        if output not in functions:
            findings.append(Finding(cell, f"function of {output}", "derived", "none"))
            continue
        expression = Expression(functions[output])
        differing = []
        for index, state in enumerate(logic.states):
            assignment = logic.assignment(index)
            kit = HIGH if expression.value(assignment) else LOW
            if state[output] != kit:
                differing.append(f"{state_text(assignment)} gives {state[output]} against {kit}")
        if differing:
            findings.append(Finding(cell, f"function mismatch on {output}", "; ".join(differing),
                                    functions[output]))
    return findings


def state_table(cell, groups, side):
    """Each (output, pin, state) of the groups with its group; a state in two groups of one arc is an error."""
    table = {}
    for group in groups:
        for state in sorted(group.states or ()):
            key = (group.output, group.pin, state)
            if key in table:
                raise AcsentError(f"{cell}: {side} has two timing groups for {state_label(group.pin, group.output, state)}")
            table[key] = group
    return table


def compare_groups(cell, ours, kit, arcs):
    """Arcs compared state by state: the same sensitising states with the same sense and edge. A state on one side
    only is a finding with no reason known; a difference only in how the states are grouped has its reason."""
    findings = []
    # an arc of one state that acsent writes with no when stands for that state where the kit gives the arc when
    # groups, so the kit's group for the same state is matched and not a state on one side only
    with_when = {(g.output, g.pin) for g in kit if g.states is not None}
    with_default = {(g.output, g.pin) for g in kit if g.states is None}
    expanded = []
    for group in ours:
        key = (group.output, group.pin)
        if group.states is None and group.implied and key in with_when:
            when = " * ".join(p if v else f"!{p}" for p, v in next(iter(group.implied)))
            expanded.append(Group(group.output, group.pin, group.implied, group.sense, group.timing_type, when))
            if key not in with_default:
                continue
        expanded.append(group)
    ours = expanded
    ours_states, kit_states = state_table(cell, ours, "acsent"), state_table(cell, kit, "the kit")
    kit_defaults = {(g.output, g.pin): g for g in kit if g.states is None}
    ours_defaults = {(g.output, g.pin): g for g in ours if g.states is None}
    for group in ours:
        if group.states is None:
            other = kit_defaults.get((group.output, group.pin))
            if other is None:
                findings.append(Finding(cell, f"timing group {group.label}", f"{group.sense} {group.timing_type}",
                                        "none"))
            else:
                findings.extend(kind_findings(cell, group.label, group, other, arcs))
            continue
        for state in sorted(group.states):
            label = state_label(group.pin, group.output, state)
            other = kit_states.get((group.output, group.pin, state))
            if other is None:
                key = (group.output, group.pin)
                kit_arc = [g for g in kit if (g.output, g.pin) == key]
                reason = LONE_EDGE if lone_edge(arcs.get(key), state, group.sense, kit_arc) else ""
                findings.append(Finding(cell, f"timing group {label}", f"{group.sense} {group.timing_type}", "none",
                                        reason))
                continue
            findings.extend(kind_findings(cell, label, group, other, arcs))
    for group in kit:
        if group.states is None:
            if (group.output, group.pin) in ours_defaults:
                continue
            arc = arcs.get((group.output, group.pin))
            reason = NO_NON_UNATE_DEFAULT if group.sense == "non_unate" and arc is not None and \
                arc.sense == "non_unate" else ""
            findings.append(Finding(cell, f"timing group {group.label}", "none",
                                    f"{group.sense} {group.timing_type}", reason))
            continue
        for state in sorted(group.states):
            if (group.output, group.pin, state) not in ours_states:
                findings.append(Finding(cell, f"timing group {state_label(group.pin, group.output, state)}", "none",
                                        f"{group.sense} {group.timing_type}"))
    findings.extend(grouping_findings(cell, ours, kit, ours_states, kit_states))
    return findings


def lone_edge(arc, state, sense, kit_arc):
    """Whether the state is the only one of its arc, on either side, to give one of its output edges, and the kit's
    default group for the arc holds both edges with the state's sense, as the kit writes the one state of an arc."""
    defaults = [g for g in kit_arc if g.states is None]
    if arc is None or len(defaults) != 1 or defaults[0].sense != sense or defaults[0].timing_type != COMBINATIONAL:
        return False
    own = [s for s in arc.states if state_key(s.side) == state]
    ours = {state_key(s.side) for s in arc.states}
    others = set().union(*(EDGES[s.timing_type] for s in arc.states if state_key(s.side) != state))
    # a state that only the kit holds counts with the edges of its group
    for group in kit_arc:
        if group.states is not None and group.states - ours:
            others |= EDGES.get(group.timing_type, {"rise", "fall"})
    return len(own) == 1 and bool(EDGES[own[0].timing_type] - others)


def kind_findings(cell, label, group, other, arcs):
    """timing_sense and timing_type of acsent's group against the kit's for the same state or default."""
    findings = []
    if other.sense != group.sense:
        findings.append(Finding(cell, f"timing_sense of {label}", group.sense, other.sense))
    if other.timing_type != group.timing_type:
        arc = arcs.get((group.output, group.pin))
        reason = IMPOSSIBLE_EDGE if arc and arc.from_output and \
            OPPOSITE_EDGE.get(group.timing_type) == other.timing_type else ""
        findings.append(Finding(cell, f"timing_type of {label}", group.timing_type, other.timing_type, reason))
    return findings


def grouping_findings(cell, ours, kit, ours_states, kit_states):
    """A group of several states whose states, where both sides hold them, the other side splits or joins."""
    findings = []
    for groups, table, side, other_side in ((kit, ours_states, "kit", "acsent"), (ours, kit_states, "acsent", "kit")):
        for group in groups:
            if group.states is None or len(group.states) < 2:
                continue
            shared = {s for s in group.states if (group.output, group.pin, s) in table}
            if len(shared) < 2:
                continue
            # in the order of the states, so that the finding's text is the same from run to run
            others = {id(table[(group.output, group.pin, s)]): table[(group.output, group.pin, s)]
                      for s in sorted(shared)}
            if len(others) == 1 and next(iter(others.values())).states == group.states:
                continue
            split = " and ".join(f"({o.when})" if o.when else "(default)" for o in others.values())
            described = f"{len(others)} groups {split}"
            whole = f"one group ({group.when}) of {len(group.states)} states"
            acsent_text, kit_text = (described, whole) if side == "kit" else (whole, described)
            findings.append(Finding(cell, f"grouping of {group.label}", acsent_text, kit_text, GROUPING))
    return findings


def compare_cell(cell, source=None, shipped_paths=None, process="TT", logic=None, build="build"):
    """Derived logic and timing groups of a cell against its shipped Liberty, as findings. A cell read from its own
    netlist file (source) that the shipped Liberty lacks gets one finding that there is nothing to compare, and its
    derived functions, arcs and states as the rest of the list."""
    if logic is None:
        if source:
            netlist = newcell.read_cell_file(cell, source.path, newcell.model_names(Corner().models))
        else:
            netlist = read_cell(cell)
        try:
            logic = cell_logic(netlist, build=build)
        except StorageLoop:
            return storage_findings(cell, netlist, shipped_paths, process)
    if source and not shipped_paths and not newcell.shipped(cell, source.flavour, process):
        return derived_findings(cell, logic, source.path)
    shipped = liberty.shipped_cell(cell, process, shipped_paths, tables=False)
    directions, functions, kit_groups = kit_view(shipped, cell)
    findings = []
    derived = {**{p: "input" for p in logic.inputs}, **{p: "output" for p in logic.outputs}}
    for pin in sorted(set(derived) | set(directions)):
        if derived.get(pin) != directions.get(pin):
            findings.append(Finding(cell, f"pin {pin}", derived.get(pin, "none"), directions.get(pin, "none")))
    findings.extend(compare_functions(cell, logic, functions))
    if any(f.item.startswith("function") for f in findings):
        # timing groups of a cell whose logic differs say nothing more
        return findings
    ours, arcs = acsent_view(logic)
    findings.extend(compare_groups(cell, ours, kit_groups, arcs))
    findings.extend(model_findings(cell, logic, arcs.values()))
    return findings


def storage_findings(cell, netlist, shipped_paths=None, process="TT"):
    """A cell whose stages form a storage loop, read by acsent.sequential and compared with the shipped group. A cell
    that acsent.sequential refuses is a finding with no reason, as a function mismatch is."""
    shipped = liberty.shipped_cell(cell, process, shipped_paths, tables=False)
    try:
        storage = sequential.derive(netlist)
    except sequential.SequentialRefusal as error:
        kinds = [g.group_name for g in shipped.group.groups if g.group_name in ("ff", "latch", "statetable")]
        return [Finding(cell, "storage group", f"not derived ({error})", " ".join(kinds) or "none")]
    directions, _, _ = pin_view(shipped)
    derived = {**{p: "input" for p in storage.inputs}, **{p: "output" for p in storage.outputs}}
    findings = [Finding(cell, f"pin {pin}", derived.get(pin, "none"), directions.get(pin, "none"))
                for pin in sorted(set(derived) | set(directions))
                if derived.get(pin) != directions.get(pin) and directions.get(pin) != "internal"]
    return findings + sequential.compare_storage(cell, storage, shipped)


def pin_view(shipped):
    directions = {}
    for pin in shipped.group.get_groups("pin"):
        direction = pin.get("direction")
        if direction is None:
            raise AcsentError(f"{shipped.path}: pin {pin.args[0]} has no direction")
        directions[str(pin.args[0]).strip('"')] = str(direction)
    return directions, None, None


def derived_findings(cell, logic, path):
    """What acsent derives for a cell the shipped Liberty lacks, for the library team to read in place of arcs typed
    by hand."""
    reason = f"derived from {path}; the shipped Liberty does not hold the cell"
    findings = [Finding(cell, "shipped cell", "derived from its netlist", "none",
                        "the shipped Liberty does not hold the cell, so there is nothing to compare")]
    for output in logic.outputs:
        findings.append(Finding(cell, f"function of {output}", sum_of_products(logic.inputs, logic.truth_table(output)),
                                "none", reason))
    for arc in derive_arcs(logic):
        for state in arc.states:
            findings.append(Finding(cell, f"arc {arc.name} [{state.when or 'always'}]",
                                    f"{state.sense} {state.timing_type}", "none", reason))
    return findings


def model_findings(cell, logic, arcs):
    """What the written model of a cell with an output port inside it leaves to the JSON: the arcs from the port,
    and the load on the port in the arcs of the output that it drives."""
    findings = []
    for arc in arcs:
        if arc.from_output:
            findings.append(Finding(cell, f"timing groups of {arc.name}", "characterised, not written", "written",
                                    PORT_NOT_WRITTEN))
            continue
        for port in logic.driven_by_output(arc.output):
            findings.append(Finding(cell, f"load on {port} in {arc.name}", f"tables for equal loads on {port} and "
                                    f"{arc.output}", f"no {port} load axis", PORT_LOAD))
    return findings


def write_findings(folder, cell, findings, command, note=""):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell}.txt")
    with open(path, "w") as handle:
        handle.write(f"# {cell} against the shipped Liberty, made by `{command}`\n")
        if note:
            handle.write(note + "\n")
        elif not findings:
            handle.write("no findings\n")
        for finding in findings:
            handle.write(finding.line() + "\n")
    return path
