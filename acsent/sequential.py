import itertools
from dataclasses import dataclass, field

from acsent.errors import AcsentError
from acsent.logic import FLOATING, HIGH, LOW, STATE_LIMIT, UNKNOWN, evaluate_stage, sum_of_products
from acsent.netlist import topology
from acsent.stages import build_stages, split_groups, strong_components

# a settle that has not stopped changing after this many sweeps over the stages leaves its moving nets at X
SETTLE_SWEEPS = 64
RAILS = {"VDD": HIGH, "VSS": LOW}


class SequentialRefusal(AcsentError):
    """A cell with storage whose behaviour acsent cannot name."""


@dataclass
class Storage:
    """A flip-flop or latch read from its transistors. captured maps each data assignment (a tuple over data) to the
    outputs after the capturing edge (ff) or while transparent (latch); forced maps each full input assignment in
    which a set or reset input is active to the outputs it forces."""
    cell: str
    kind: str
    clock: str
    active: int
    inputs: list
    outputs: list
    data: list
    controls: list
    captured: dict
    forced: dict
    set_aside: list = field(default_factory=list)

    def clock_expression(self):
        return self.clock if self.active else f"!{self.clock}"

    def table(self, output):
        """The captured value of an output over the data assignments, MSB first."""
        return [self.captured[bits][output] for bits in itertools.product((0, 1), repeat=len(self.data))]

    def group_text(self):
        """The storage group in Liberty's form, its variable IQ being the first output's stored value. A clock gate
        gets its kind, the latch's enabling level and what the latch holds."""
        first = self.outputs[0]
        if self.kind == "clock_gate":
            return [f"clock_gating_integrated_cell : \"{self.gate_kind()}\"",
                    f"latch enable : \"{'!' if self.active else ''}{self.clock}\"",
                    f"latch data_in : \"{sum_of_products(self.data, self.table(first))}\""]
        lines = [f"{self.kind} (IQ, IQN)"]
        table = self.table(first)
        stored = sum_of_products(self.data, table)
        if UNKNOWN in table:
            stored += " (X where " + ", ".join(
                " ".join(f"{p}={v}" for p, v in zip(self.data, bits)) for bits, value
                in zip(itertools.product((0, 1), repeat=len(self.data)), table) if value == UNKNOWN) + ")"
        if self.kind == "ff":
            lines += [f"clocked_on : \"{self.clock_expression()}\"", f"next_state : \"{stored}\""]
        else:
            lines += [f"enable : \"{self.clock_expression()}\"", f"data_in : \"{stored}\""]
        alone = {}
        for pin, level in self.controls:
            # the value that the input forces with every other set and reset inactive
            bits = tuple(level if p == pin else 1 - dict(self.controls).get(p, 0) for p in self.inputs)
            alone.setdefault(self.forced[bits][first], []).append(pin if level else f"!{pin}")
        for name, level in (("clear", LOW), ("preset", HIGH)):
            if level in alone:
                lines.append(f"{name} : \"{' + '.join(alone[level])}\"")
        if LOW in alone and HIGH in alone:
            bits = tuple(dict(self.controls)[p] if p in dict(self.controls) else 0 for p in self.inputs)
            lines.append(f"clear_preset_var1 : {'L' if self.forced[bits][first] == LOW else 'H'}")
        return lines

    def gate_kind(self):
        # the latch's data all pass the latch (precontrol) where there is a test pin beside the enable
        return f"latch_{'posedge' if self.active else 'negedge'}" + ("_precontrol" if len(self.data) > 1 else "")

    def functions(self):
        """Each output as IQ or IQN, or for a clock gate as the clock and the latch's value IQ."""
        first = self.outputs[0]
        found = {}
        if self.kind == "clock_gate":
            for output in self.outputs:
                if self.table(output) != self.table(first):
                    raise SequentialRefusal(f"{self.cell}: the outputs of the clock gate differ")
                found[output] = f"{self.clock} & IQ" if self.active else f"{self.clock} | !IQ"
            return found
        for output in self.outputs:
            same = self.table(output) == self.table(first)
            opposite = all(a != b for a, b in zip(self.table(output), self.table(first)))
            if not (same or opposite):
                raise SequentialRefusal(f"{self.cell}: {output} is neither the stored value of {first} nor its "
                                        "complement")
            found[output] = "IQ" if same else "IQN"
        return found


def cell_stages(structure):
    """Every channel-connected group that reaches a signal port, as a stage, in no order: storage loops have none."""
    kept, set_aside = split_groups(structure)
    stages = sorted(build_stages(structure, kept), key=lambda s: s.nets)
    driver = {net: number for number, stage in enumerate(stages) for net in stage.outputs}
    feeds = {number: [driver[g] for g in stage.gates if g in driver] for number, stage in enumerate(stages)}
    looped = set()
    for component in strong_components(range(len(stages)), feeds):
        if len(component) > 1 or component[0] in feeds[component[0]]:
            looped.update(component)
    return Network(stages, [stage for number, stage in enumerate(stages) if number not in looped]), set_aside


@dataclass
class Network:
    """The stages of a cell with storage, and those outside every loop (the clock and data buffers)."""
    stages: list
    open_stages: list


def sweep(stages, values, limit=SETTLE_SWEEPS):
    for _ in range(limit):
        moved = False
        for stage in stages:
            found = evaluate_stage(stage, {**{g: values.get(g, UNKNOWN) for g in stage.gates}, **RAILS})
            for net, value in found.items():
                kept = values.get(net, UNKNOWN) if value == FLOATING else value
                if kept != values.get(net, UNKNOWN):
                    values[net] = kept
                    moved = True
        if not moved:
            return True
    return False


def settle(network, values, assignment):
    """Net values after the inputs take the assignment: every stage evaluated at switch level until nothing moves,
    a net that no conducting path joins to a rail keeping its last value (its charge). The stages outside every loop
    settle first, so that a clock's buffers have all moved before a loop sees the edge, as switch level has no delay
    to order them and an overlap of a clock and its inverse would leave a loop unknown."""
    values = {**values, **{pin: HIGH if bit else LOW for pin, bit in assignment.items()}, **RAILS}
    if sweep(network.open_stages, values) and sweep(network.stages, values):
        return values
    # an oscillation that switch level cannot decide
    return {**values, **{net: UNKNOWN for stage in network.stages for net in stage.outputs}}


def determined(values, outputs):
    return all(values.get(o) in (LOW, HIGH) for o in outputs)


def derive(netlist):
    """The storage of a cell whose stages form a loop fed by inputs: its set and reset inputs, its clock and whether
    it captures on an edge (ff) or while a level holds (latch), and what it stores."""
    structure = topology(netlist)
    cell, inputs, outputs = structure.cell, list(structure.inputs), list(structure.outputs)
    if 1 << len(inputs) > STATE_LIMIT:
        raise SequentialRefusal(f"{cell}: {len(inputs)} inputs, past the {STATE_LIMIT} states that are enumerated")
    stages, set_aside = cell_stages(structure)
    assignments = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    static = {tuple(a.values()): settle(stages, {}, a) for a in assignments}
    controls = find_controls(inputs, outputs, static)
    # each control is a pin of its own at one level, so the other levels leave at least one state active
    active = [a for a in assignments if not any(a[pin] == level for pin, level in controls)]
    forced = {bits: {o: values[o] for o in outputs} for bits, values in static.items()
              if any(dict(zip(inputs, bits))[pin] == level for pin, level in controls)}
    candidates = capturing(stages, inputs, outputs, static, controls, active)
    if not candidates and len(controls) == 1:
        # an input whose one level forces the outputs and whose other level passes them what a latch holds is the
        # clock of a clock gate: a latch open at the forcing level, then an AND (or OR) of the clock
        clock, level = controls[0]
        data = [pin for pin in inputs if pin != clock]
        found = gate_capture(stages, outputs, static, clock, level, data)
        if found is not None:
            storage = Storage(cell, "clock_gate", clock, 1 - level, inputs, outputs, data, [], found, {}, set_aside)
            storage.functions()
            return storage
    if not candidates:
        raise SequentialRefusal(f"{cell}: a loop that no input opens on an edge or a level: no clock found (a loop "
                                "with no clock)")
    if len(candidates) > 1:
        names = ", ".join(f"{kind} on {'' if level else '!'}{clock}" for kind, clock, level, _ in candidates)
        raise SequentialRefusal(f"{cell}: more than one input captures data ({names}); two clocks are not handled")
    kind, clock, level, captured = candidates[0]
    data = [pin for pin in inputs if pin != clock and all(pin != c for c, _ in controls)]
    storage = Storage(cell, kind, clock, level, inputs, outputs, data, controls, captured, forced, set_aside)
    storage.functions()
    return storage


def capturing(stages, inputs, outputs, static, controls, active):
    """Every input and level on which the outputs are stored by a latch or a flip-flop."""
    candidates = []
    for clock in inputs:
        if any(clock == pin for pin, _ in controls):
            continue
        data = [pin for pin in inputs if pin != clock and all(pin != c for c, _ in controls)]
        for level in (1, 0):
            found = latch_capture(stages, outputs, static, active, clock, level, data)
            if found is not None:
                candidates.append(("latch", clock, level, found))
                continue
            found = edge_capture(stages, outputs, static, active, clock, level, data)
            if found is not None:
                candidates.append(("ff", clock, level, found))
    return candidates


def find_controls(inputs, outputs, static):
    """Inputs whose one level forces the outputs to one value from any stored state, found one at a time, each
    among the states that the ones already found leave free (a set and a reset both active force one value)."""
    controls, free = [], dict(static)
    while True:
        found = None
        for pin, level in itertools.product(inputs, (0, 1)):
            if (pin, level) in controls or any(pin == p for p, _ in controls):
                continue
            position = inputs.index(pin)
            chosen = [values for bits, values in free.items() if bits[position] == level]
            if not chosen or not all(determined(v, outputs) for v in chosen):
                continue
            if len({tuple(v[o] for o in outputs) for v in chosen}) == 1:
                found = (pin, level)
                break
        if found is None:
            return controls
        controls.append(found)
        position = inputs.index(found[0])
        free = {bits: values for bits, values in free.items() if bits[position] != found[1]}


def latch_capture(stages, outputs, static, active, clock, level, data):
    """The outputs of each data assignment while clock at level makes the outputs follow the data, where the other
    level leaves them unknown from an unknown start and holds what was let through."""
    open_states = [a for a in active if a[clock] == level]
    shut_states = [a for a in active if a[clock] != level]
    if not open_states or not shut_states:
        return None
    if not any(determined(static[tuple(a.values())], outputs) for a in open_states):
        return None
    if any(determined(static[tuple(a.values())], outputs) for a in shut_states):
        return None
    captured = {}
    for a in open_states:
        values = static[tuple(a.values())]
        captured[tuple(a[p] for p in data)] = {o: values.get(o, UNKNOWN) for o in outputs}
        if not determined(values, outputs):
            continue
        held = settle(stages, values, {**a, clock: 1 - level})
        if any(held[o] != values[o] for o in outputs):
            return None
    return captured


def gate_capture(stages, outputs, static, clock, level, data):
    """The outputs of each data state once clock leaves level, where at level the outputs are forced to one value
    and the data reach a latch, and the outputs hold while the data move until clock comes back to level."""
    forced = {static[tuple(a.values())][o] for a in (dict(zip([clock] + data, (level,) + bits)) for bits in
              itertools.product((0, 1), repeat=len(data))) for o in outputs}
    captured = {}
    for bits in itertools.product((0, 1), repeat=len(data)):
        state = dict(zip(data, bits))
        values = settle(stages, settle(stages, {}, {**state, clock: level}), {**state, clock: 1 - level})
        captured[bits] = {o: values.get(o, UNKNOWN) for o in outputs}
        if not determined(values, outputs):
            continue
        for other in itertools.product((0, 1), repeat=len(data)):
            held = settle(stages, values, {**dict(zip(data, other)), clock: 1 - level})
            if any(held[o] != values[o] for o in outputs):
                return None
        back = settle(stages, values, {**state, clock: level})
        if {back[o] for o in outputs} != forced:
            return None
    values = {v[o] for v in captured.values() for o in outputs}
    # the gate passes the clock for some data and holds the forced value for others
    if len(forced) != 1 or not (values >= {LOW, HIGH}):
        return None
    return captured


def edge_capture(stages, outputs, static, active, clock, level, data):
    """The outputs of each data assignment after clock moves to level from the other, where neither level alone makes
    the outputs follow the data, and the outputs hold while the data moves at either level."""
    if any(determined(static[tuple(a.values())], outputs) for a in active):
        return None
    by_data = {}
    for a in active:
        by_data.setdefault(tuple(a[p] for p in data), {})[a[clock]] = a
    if any(len(levels) != 2 for levels in by_data.values()):
        return None
    captured = {}
    for key, levels in by_data.items():
        before = levels[1 - level]
        values = settle(stages, settle(stages, {}, before), levels[level])
        captured[key] = {o: values.get(o, UNKNOWN) for o in outputs}
        if not determined(values, outputs):
            # a data state that does not capture is kept as X, for the comparison to name
            continue
        for other in by_data.values():
            for clock_level in (level, 1 - level):
                # the clock first and the data after, as switch level has no delay to order a race
                held = settle(stages, settle(stages, values, levels[clock_level]), other[clock_level])
                if any(held[o] != values[o] for o in outputs):
                    return None
    if not any(determined(values, outputs) for values in captured.values()):
        return None
    return captured


CLEAR_PRESET = {"L": LOW, "H": HIGH}


@dataclass
class KitStorage:
    kind: str
    variables: tuple
    clock: object
    stored: object
    clear: object
    preset: object
    both: tuple
    functions: dict
    clock_pins: set
    groups: int


def kit_storage(cell, shipped):
    """The storage group, output functions and clock pins of a shipped sequential cell."""
    from acsent.compare import Expression
    found = [g for g in shipped.group.groups if g.group_name in ("ff", "latch", "statetable")]
    if len(found) != 1:
        raise AcsentError(f"{cell}: the shipped cell holds {len(found)} storage groups, not one")
    group = found[0]
    kind = group.group_name
    if kind == "statetable":
        return KitStorage(kind, (), None, None, None, None, (), {}, set(), 0)
    # a clock gate is read by kit_gate
    variables = tuple(str(a).strip('"') for a in group.args)
    if len(variables) != 2:
        raise AcsentError(f"{cell}: the shipped {kind} group names {len(variables)} variables, not two")

    def expression(key, required):
        text = group.get(key)
        if text is None:
            if required:
                raise AcsentError(f"{cell}: the shipped {kind} group has no {key}")
            return None
        try:
            return Expression(str(text).strip('"'))
        except AcsentError as error:
            raise AcsentError(f"{cell}: shipped {key} {str(text)!r}: {error}")

    clock_key, stored_key = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
    both = tuple(str(group.get(f"clear_preset_var{n}") or "").strip('"') for n in (1, 2))
    functions, clock_pins, groups = {}, set(), 0
    for pin in shipped.group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if pin.get("function") is not None:
            functions[name] = Expression(str(pin.get("function")).strip('"'))
        if str(pin.get("clock") or "").strip('"') == "true":
            clock_pins.add(name)
        groups += len(pin.get_groups("timing"))
    return KitStorage(kind, variables, expression(clock_key, True), expression(stored_key, True),
                      expression("clear", False), expression("preset", False), both, functions, clock_pins, groups)


def kit_outputs(kit, storage, state, output):
    """The kit's value of an output when its variables hold state (a pair of 0/1)."""
    return str(kit.functions[output].value(dict(zip(kit.variables, state))))


STATE_LEVEL = {"L": 0, "H": 1}


def kit_gate(cell, shipped):
    """A shipped clock gate: its kind, its pins by role, the output's state_function and the value that its
    statetable latches for each state of the other inputs while the latch is open."""
    from acsent.compare import Expression
    kind = str(shipped.group.get("clock_gating_integrated_cell") or "").strip('"')
    roles, function = {}, {}
    for pin in shipped.group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for role in ("clock", "enable", "test", "out"):
            if str(pin.get(f"clock_gate_{role}_pin") or "").strip('"') == "true":
                roles.setdefault(role, []).append(name)
        if pin.get("state_function") is not None:
            function[name] = Expression(str(pin.get("state_function")).strip('"'))
    tables = [g for g in shipped.group.groups if g.group_name == "statetable"]
    if len(tables) != 1 or len(tables[0].args) != 2:
        raise AcsentError(f"{cell}: the shipped clock gate holds no statetable of inputs and one variable")
    columns = str(tables[0].args[0]).strip('"').split()
    variable = str(tables[0].args[1]).strip('"')
    rows = []
    for row in str(tables[0].get("table") or "").strip('"').replace("\\", " ").split(","):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(columns) or len(parts[2]) != 1:
            raise AcsentError(f"{cell}: statetable row {row.strip()!r} does not read as inputs : state : next")
        rows.append((parts[0], parts[2][0]))
    return kind, roles, function, columns, variable, rows


def latched_by_table(rows, columns, state):
    """The next value that the statetable gives in a full state of its inputs, None where it keeps the state."""
    for values, following in rows:
        if all(v == "-" or STATE_LEVEL.get(v) == state[c] for c, v in zip(columns, values)):
            return None if following == "N" else STATE_LEVEL[following]
    return None


def compare_gate(cell, storage, shipped):
    from acsent.compare import Finding
    kind, roles, function, columns, variable, rows = kit_gate(cell, shipped)
    findings = []
    if kind != storage.gate_kind():
        findings.append(Finding(cell, "clock_gating_integrated_cell", storage.gate_kind(), kind or "none"))
    if roles.get("clock") != [storage.clock]:
        findings.append(Finding(cell, "clock_gate_clock_pin", storage.clock, " ".join(roles.get("clock", [])) or "none"))
    gated = sorted(roles.get("enable", []) + roles.get("test", []))
    if gated != sorted(storage.data):
        findings.append(Finding(cell, "clock_gate_enable_pin and clock_gate_test_pin", " ".join(storage.data),
                                " ".join(gated) or "none"))
    if sorted(roles.get("out", [])) != sorted(storage.outputs):
        findings.append(Finding(cell, "clock_gate_out_pin", " ".join(storage.outputs),
                                " ".join(roles.get("out", [])) or "none"))
    if sorted(columns) != sorted([storage.clock] + storage.data):
        return findings + [Finding(cell, "statetable inputs", " ".join([storage.clock] + storage.data),
                                   " ".join(columns))]
    differing = []
    for bits, values in storage.captured.items():
        state = {**dict(zip(storage.data, bits)), storage.clock: 1 - storage.active}
        latched = latched_by_table(rows, columns, state)
        for output in storage.outputs:
            if output not in function or latched is None:
                differing.append(f"{output} at {state_text(state)}")
                continue
            passing = function[output].value({**state, storage.clock: storage.active, variable: latched})
            if str(passing) != values[output]:
                differing.append(f"{output} at {state_text(dict(zip(storage.data, bits)))}")
    if differing:
        findings.append(Finding(cell, "gated output", f"differs at {', '.join(differing)}",
                                "statetable and state_function"))
    return findings + compare_arcs(cell, storage, shipped)


def compare_storage(cell, storage, shipped):
    """The derived storage against the shipped group: kind, clock and its edge or level, the stored value of each
    output over the data, and what each set and reset forces, each difference a finding."""
    from acsent.compare import Finding
    if storage.kind == "clock_gate":
        if shipped.group.get("clock_gating_integrated_cell") is None:
            return [Finding(cell, "storage group", "clock_gate", "no clock_gating_integrated_cell")]
        return compare_gate(cell, storage, shipped)
    kit = kit_storage(cell, shipped)
    findings = []
    if kit.kind != storage.kind:
        return [Finding(cell, "storage group", storage.kind, kit.kind)]
    clock_pins = kit.clock.pins()
    kit_clock = None
    if len(clock_pins) == 1:
        pin = next(iter(clock_pins))
        kit_clock = (pin, kit.clock.value({pin: 1}))
    if kit_clock != (storage.clock, storage.active):
        findings.append(Finding(cell, "clock", storage.clock_expression(), kit.clock.text))
    if kit.clock_pins != {storage.clock}:
        findings.append(Finding(cell, "pins with clock : true", storage.clock, " ".join(sorted(kit.clock_pins)) or
                                "none"))
    inactive = {pin: 1 - level for pin, level in storage.controls}
    missing = [o for o in storage.outputs if o not in kit.functions]
    for output in missing:
        findings.append(Finding(cell, f"function of {output}", storage.functions()[output], "none"))
    outputs = [o for o in storage.outputs if o in kit.functions]
    differing = {o: [] for o in outputs}
    for bits, values in storage.captured.items():
        assignment = {**inactive, **dict(zip(storage.data, bits)), storage.clock: storage.active}
        stored = kit.stored.value(assignment)
        for output in outputs:
            if kit_outputs(kit, storage, (stored, 1 - stored), output) != values[output]:
                differing[output].append(" ".join(f"{p}={v}" for p, v in zip(storage.data, bits)))
    for output, states in differing.items():
        if states:
            findings.append(Finding(cell, f"stored value of {output}", f"differs at {', '.join(states)}",
                                    f"{kit.stored.text} through {kit.functions[output].text}"))
    findings.extend(forced_findings(cell, storage, kit, outputs))
    findings.extend(compare_arcs(cell, storage, shipped))
    return findings


def arc_group(pin, related, timing_type, sense, states, when):
    from acsent.compare import Group
    # a pin and related pin carry several kinds of group (setup and hold, clear and preset), so the kind is part of
    # the key under which states are matched
    return Group(f"{pin} {timing_type}", related, states, sense, timing_type, when)


def kit_arcs(cell, shipped, inputs):
    from acsent.compare import allowed_states
    groups = []
    for pin in shipped.group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = timing.get("related_pin")
            if related is None:
                raise AcsentError(f"{cell}: a timing group of pin {name} has no related_pin")
            related = str(related).strip('"')
            timing_type = str(timing.get("timing_type") or "combinational")
            sense = timing.get("timing_sense")
            when = timing.get("when")
            states = None
            if when is not None:
                text = str(when).strip('"')
                states = allowed_states(cell, text, [p for p in inputs if p != related])
            groups.append(arc_group(name, related, timing_type, str(sense) if sense is not None else None, states,
                                    str(when).strip('"') if when is not None else ""))
    return groups


def compare_arcs(cell, storage, shipped):
    """The derived timing groups against the kit's, state by state within each pin, related pin and kind."""
    from acsent.compare import compare_groups
    ours = [arc_group(a.pin, a.related, a.timing_type, a.sense, a.states, a.when) for a in storage_arcs(storage)]
    return compare_groups(cell, ours, kit_arcs(cell, shipped, storage.inputs), {})


def forced_findings(cell, storage, kit, outputs):
    from acsent.compare import Finding
    differing = []
    for bits in itertools.product((0, 1), repeat=len(storage.inputs)):
        assignment = dict(zip(storage.inputs, bits))
        clear = bool(kit.clear and kit.clear.value(assignment))
        preset = bool(kit.preset and kit.preset.value(assignment))
        derived = storage.forced.get(bits)
        if not clear and not preset:
            if derived is not None:
                differing.append(f"{state_text(assignment)} forces {outputs_text(derived, outputs)} and the kit none")
            continue
        if clear and preset:
            state = tuple(int(CLEAR_PRESET[v]) if v in CLEAR_PRESET else None for v in kit.both)
        else:
            state = (0, 1) if clear else (1, 0)
        if None in state:
            expected = None
        else:
            expected = {o: kit_outputs(kit, storage, state, o) for o in outputs}
        if derived is None or expected is None or any(derived[o] != expected[o] for o in outputs):
            kit_text = outputs_text(expected, outputs) if expected else f"clear_preset_var {'/'.join(kit.both)}"
            ours = outputs_text(derived, outputs) if derived else "no forced value"
            differing.append(f"{state_text(assignment)} gives {ours} against {kit_text}")
    if differing:
        return [Finding(cell, "set and reset", "; ".join(differing), "clear and preset of the shipped group")]
    return []


def state_text(assignment):
    return " ".join(f"{pin}={value}" for pin, value in assignment.items())


def outputs_text(values, outputs):
    return " ".join(f"{o}={values[o]}" for o in outputs)


@dataclass
class SequentialArc:
    """One timing group of a sequential cell: on pin, related to related, of one timing_type and sense (None for a
    constraint), holding the full side states (over every input but the related pin) that it stands for, or None for
    a group with no when."""
    pin: str
    related: str
    timing_type: str
    sense: object
    states: object = None
    # a constrained input, which its own when leaves out as the kit's does
    free: str = ""

    @property
    def when(self):
        if not self.states:
            return ""
        shown = sorted({tuple((p, v) for p, v in state if p != self.free) for state in self.states})
        return " + ".join("(" + " * ".join(p if v else f"!{p}" for p, v in state) + ")" for state in shown)


def side_states(storage, related, fixed, test):
    """The full states over every input but related, with the pins of fixed at their levels, for which test holds."""
    pins = [p for p in storage.inputs if p != related]
    found = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        side = dict(zip(pins, bits))
        if all(side.get(p, v) == v for p, v in fixed.items()) and test(side):
            found.append(tuple(sorted(side.items())))
    return found


def group_states(storage, pin, related, timing_type, sense, states, merged=None, single=False):
    """Groups of one arc: one without when where no pin is left to state (or, with single, where one state is left,
    as a combinational arc has), otherwise a group a state (or a group of each merged set) and a default group. The
    states of a constrained input that differ only in that input are one group."""
    if not states:
        return []
    free = [p for p in storage.inputs if p not in (pin, related)]
    if not free or (single and len(states) == 1):
        return [SequentialArc(pin, related, timing_type, sense)]
    constrained = pin if pin in storage.inputs and pin != related else ""
    if merged is None:
        parts = {}
        for state in states:
            parts.setdefault(tuple(item for item in state if item[0] != constrained), []).append(state)
        merged = list(parts.values())
    groups = [SequentialArc(pin, related, timing_type, sense, frozenset(part), constrained) for part in merged]
    return groups + [SequentialArc(pin, related, timing_type, sense)]


def stored_value(storage, side, output):
    """The value that the cell stores for output in a side state with every set and reset inactive."""
    return storage.captured[tuple(side[p] for p in storage.data)][output]


def storage_arcs(storage):
    """The timing groups that a later characterisation measures, from the storage's behaviour."""
    clock, edge = storage.clock, "rising" if storage.active else "falling"
    # a latch's data is held from the edge that ends its enabling level; a clock gate's latch is enabled while the
    # clock holds its output at the forced value, so it closes on the edge that starts the passing level
    closing = {"ff": edge, "latch": "falling" if storage.active else "rising", "clock_gate": edge}[storage.kind]
    inactive = {pin: 1 - level for pin, level in storage.controls}
    arcs = []
    if storage.kind == "clock_gate":
        arcs.extend(gate_arcs(storage))
    for output in (storage.outputs if storage.kind != "clock_gate" else []):
        opening = "rising_edge" if storage.active else "falling_edge"
        arcs.append(SequentialArc(output, clock, opening, "non_unate"))
        if storage.kind == "latch":
            for pin in storage.data:
                states = side_states(storage, pin, {**inactive, clock: storage.active}, lambda side: True)
                senses = {sense_of(storage, side, pin, output) for side in (dict(s) for s in states)} - {None}
                if senses:
                    arcs.extend(group_states(storage, output, pin, "combinational",
                                             senses.pop() if len(senses) == 1 else "non_unate", states, single=True))
    for pin in storage.data:
        def moves(side, pin=pin):
            return any(stored_value(storage, {**side, pin: 0}, o) != stored_value(storage, {**side, pin: 1}, o)
                       for o in storage.outputs)
        states = side_states(storage, clock, inactive, moves)
        for kind in ("hold", "setup"):
            arcs.extend(group_states(storage, pin, clock, f"{kind}_{closing}", None, states))
    arcs.extend(control_arcs(storage, inactive, closing))
    arcs.extend(pulse_widths(storage, inactive))
    return arcs


def gate_arcs(storage):
    """The clock to the gated output: a group with no when for both edges, and a group of the edge that ends the
    passing level in every state of the data, grouped by what the latch holds, since that edge follows whatever
    the data do after the latch has closed."""
    arcs = []
    clock = storage.clock
    ending = "combinational_fall" if storage.active else "combinational_rise"
    for output in storage.outputs:
        by_value = {}
        for state in side_states(storage, clock, {}, lambda side: True):
            by_value.setdefault(stored_value(storage, dict(state), output), []).append(state)
        for value in sorted(by_value):
            arcs.append(SequentialArc(output, clock, ending, "positive_unate", frozenset(by_value[value])))
        arcs.append(SequentialArc(output, clock, "combinational", "positive_unate"))
    return arcs


def sense_of(storage, side, pin, output):
    low, high = (stored_value(storage, {**side, pin: b}, output) for b in (0, 1))
    if {low, high} != {LOW, HIGH}:
        return None
    return "positive_unate" if high == HIGH else "negative_unate"


def forced_value(storage, side, output):
    """What the set and reset inputs that are active in a full state force, or None where none is active."""
    values = storage.forced.get(tuple(side[p] for p in storage.inputs))
    return values[output] if values else None


def control_arcs(storage, inactive, closing):
    arcs = []
    controls = dict(storage.controls)
    for pin, level in storage.controls:
        others = {p: 1 - v for p, v in storage.controls if p != pin}
        for output in storage.outputs:
            alone = forced_value(storage, {**{p: 0 for p in storage.inputs}, **others, pin: level}, output)
            kind = "preset" if alone == HIGH else "clear"
            sense = "positive_unate" if (alone == HIGH) == bool(level) else "negative_unate"

            def changes(side, pin=pin, level=level, output=output):
                before = forced_value(storage, {**side, pin: 1 - level}, output)
                return before is None or before != forced_value(storage, {**side, pin: level}, output)
            arcs.extend(group_states(storage, output, pin, kind, sense, side_states(storage, pin, {}, changes)))
            # releasing this input while another is active hands the output to the other
            for other, other_level in storage.controls:
                if other == pin:
                    continue

                def released(side, pin=pin, level=level, output=output, other=other, other_level=other_level):
                    if side[other] != other_level:
                        return False
                    return forced_value(storage, {**side, pin: level}, output) != \
                        forced_value(storage, {**side, pin: 1 - level}, output)
                states = side_states(storage, pin, {}, released)
                if states:
                    after = forced_value(storage, {**dict(states[0]), pin: 1 - level}, output)
                    kind = "preset" if after == HIGH else "clear"
                    sense = "positive_unate" if (after == HIGH) == (not level) else "negative_unate"
                    arcs.extend(group_states(storage, output, pin, kind, sense, states))
        if storage.kind == "ff":
            # releasing the input before the edge matters where the edge stores what the input did not force
            def matters(side, pin=pin, level=level):
                full = {**side, pin: level, storage.clock: storage.active}
                return any(forced_value(storage, full, o) != stored_value(storage, side, o) for o in storage.outputs)
            states = side_states(storage, storage.clock, {p: 1 - v for p, v in controls.items() if p != pin},
                                 matters)
            for kind in ("recovery", "removal"):
                arcs.extend(group_states(storage, pin, storage.clock, f"{kind}_{closing}", None, states))
        for other, other_level in storage.controls:
            if other == pin:
                continue
            edge = "rising" if other_level == 0 else "falling"
            states = side_states(storage, other, {}, lambda side: True)
            for kind in ("non_seq_hold", "non_seq_setup"):
                arcs.extend(group_states(storage, pin, other, f"{kind}_{edge}", None, states))
    return arcs


def pulse_widths(storage, inactive):
    clock = storage.clock
    first = storage.outputs[0]
    arcs = []
    by_value = {}
    for state in side_states(storage, clock, inactive, lambda side: True):
        by_value.setdefault(stored_value(storage, dict(state), first), []).append(state)
    parts = [by_value[v] for v in sorted(by_value)]
    arcs.extend(group_states(storage, clock, clock, "min_pulse_width", None, [s for p in parts for s in p], parts)[:-1]
                if [p for p in storage.inputs if p != clock] else [SequentialArc(clock, clock, "min_pulse_width", None)])
    for pin, level in storage.controls:
        others = {p: 1 - v for p, v in storage.controls if p != pin}
        states = side_states(storage, pin, others, lambda side: True)
        arcs.extend(group_states(storage, pin, pin, "min_pulse_width", None, states)[:-1])
    return arcs
