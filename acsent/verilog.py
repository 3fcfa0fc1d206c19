import argparse
import itertools
import os
import sys
from collections import Counter
from dataclasses import dataclass

from acsent import newcell
from acsent.arcs import derive_arcs
from acsent.compare import Expression
from acsent.errors import AcsentError
from acsent.liberty import CONSTRAINT_TABLES, read_library, read_storage
from acsent.constants import cell_logic
from acsent.logic import HIGH, sum_of_products
from acsent.netlist import read_cell
from acsent.sequential import derive, state_text
from acsent.simulate import Corner

DELAY_TABLES = ("cell_rise", "cell_fall")
EDGES = {"rising": "posedge", "falling": "negedge"}
TABLE_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
PLAIN_TYPES = ("combinational", "combinational_rise", "combinational_fall", "clear", "preset")
# the clock and the stored value of each kind of storage group
STORAGE_KEYS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
BOTH_ACTIVE = {"L": "1'b0", "H": "1'b1", "X": "1'bx", "N": None}
BOTH_LEVEL = {"L": 0, "H": 1}
# a pair of constraints and its timing checks: both, the first alone, the second alone, and whether the clock is the
# reference event (setup and hold) or the data event (recovery and removal)
CHECKS = {("setup", "hold"): ("$setuphold", "$setup", "$hold", True),
          ("recovery", "removal"): ("$recrem", "$recovery", "$removal", False)}


@dataclass
class Path:
    pin: str
    output: str
    side: dict
    rise: float
    fall: float
    point: tuple
    edge: str = ""
    data: str = ""

    def line(self):
        source = f"{self.edge} {self.pin}" if self.edge else self.pin
        target = f"({self.output} : {self.data})" if self.edge else self.output
        values = ", ".join(number(value) for value in (self.rise, self.fall) if value is not None)
        delays = f"({source} => {target}) = ({values});"
        if not self.side:
            return delays
        condition = " & ".join(pin if value else f"~{pin}" for pin, value in self.side.items())
        return f"if ({condition}) {delays}"


@dataclass
class Limit:
    task: str
    events: tuple
    values: tuple

    def line(self):
        return f"{self.task}({', '.join(self.events + tuple(number(value) for value in self.values))});"


def number(value):
    # shortest text of the table entry, with the float noise of a unit conversion rounded off
    return repr(float(f"{value:.12g}"))


def cell_netlist(name, netlists=None):
    """The cell's netlist from the kit, or from the one of the given netlist files that holds it."""
    if netlists:
        source = newcell.new_cells(netlists, [name], None, need_area=False, need_flavour=False)[0]
        return newcell.read_cell_file(name, source.path, newcell.model_names(Corner().models))
    return read_cell(name)


def check_pins(cell, inputs, outputs):
    derived = {**{p: "input" for p in inputs}, **{p: "output" for p in outputs}}
    if derived != cell.pins:
        raise AcsentError(f"{cell.name}: Liberty pins {sorted(cell.pins.items())} differ from the netlist's "
                          f"{sorted(derived.items())}")


def derived_logic(cell, netlists=None):
    """The cell's logic from the kit's netlist, or from the one of the given netlist files that holds it."""
    logic = cell_logic(cell_netlist(cell.name, netlists))
    logic.require_static()
    check_pins(cell, logic.inputs, logic.outputs)
    for output in logic.outputs:
        if output not in cell.functions:
            raise AcsentError(f"{cell.name}: pin {output} has no function in the Liberty")
        expression = Expression(cell.functions[output])
        for index, state in enumerate(logic.states):
            assignment = logic.assignment(index)
            if (state[output] == HIGH) != bool(expression.value(assignment)):
                values = " ".join(f"{p}={v}" for p, v in assignment.items())
                raise AcsentError(f"{cell.name}: Liberty function of {output} differs from the netlist's at {values}")
    return logic


def first_entry(library, cell, timing, table_name):
    if table_name not in timing.tables:
        raise AcsentError(f"{library.path}: {cell.name} {timing.pin}->{timing.output} has no {table_name}")
    slews, loads, values = timing.tables[table_name]
    if len(slews) == 0 or len(loads) == 0 or values.shape != (len(slews), len(loads)):
        raise AcsentError(f"{library.path}: {cell.name} {timing.pin}->{timing.output} {table_name} is "
                          f"{values.shape} against {len(slews)} slews and {len(loads)} loads")
    return float(values[0][0]) * library.picoseconds, (float(slews[0]), float(loads[0]))


def cell_paths(library, cell, logic):
    """One specify path per timing group, with cell_rise and cell_fall at the first index point.

    A default group of an arc with several states gets no path, because the if paths of its states
    already cover every value of the side inputs.
    """
    arcs = {(arc.pin, arc.output): arc for arc in derive_arcs(logic)}
    paths, seen, defaults = [], set(), []
    for timing in cell.timing:
        name = f"{cell.name} {timing.pin}->{timing.output}"
        if timing.pin not in logic.inputs:
            raise AcsentError(f"{name}: related pin {timing.pin} is not an input, and a specify path must start at one")
        if timing.timing_type != "combinational":
            raise AcsentError(f"{name}: timing_type {timing.timing_type} is not combinational")
        arc = arcs.get((timing.pin, timing.output))
        if arc is None:
            raise AcsentError(f"{name}: the netlist has no such arc")
        if timing.when:
            side = Expression(timing.when).product_term()
            state = next((state for state in arc.states if state.side == side), None)
            if state is None:
                raise AcsentError(f"{name}: when {timing.when!r} is not a sensitising state of the arc")
            side = state.side
        elif len(arc.states) == 1:
            side = {}
        else:
            defaults.append((name, arc))
            continue
        key = (arc.name, tuple(side.items()))
        if key in seen:
            raise AcsentError(f"{name}: two timing groups for the state {timing.when or 'without when'}")
        seen.add(key)
        rise, point = first_entry(library, cell, timing, "cell_rise")
        fall, fall_point = first_entry(library, cell, timing, "cell_fall")
        if fall_point != point:
            raise AcsentError(f"{name}: cell_rise and cell_fall start at different index points")
        paths.append(Path(timing.pin, timing.output, side, rise, fall, point))
    for name, arc in defaults:
        if any((arc.name, tuple(state.side.items())) not in seen for state in arc.states):
            raise AcsentError(f"{name}: a default group, but not a when group for every state of the arc")
    return paths


def verilog_function(inputs, table):
    expression = sum_of_products(inputs, table)
    if expression in ("0", "1"):
        return f"1'b{expression}"
    return expression.replace("!", "~").replace(" * ", " & ").replace(" + ", " | ")


@dataclass
class Behaviour:
    """What a Liberty ff or latch group states for one cell, its expressions read and checked to name only pins of
    the cell (and, in an output's function, the state variables)."""
    cell: str
    kind: str
    variables: tuple
    inputs: list
    expressions: dict
    functions: dict
    both: tuple

    @property
    def clock(self):
        return self.expressions[STORAGE_KEYS[self.kind][0]]

    @property
    def stored(self):
        return self.expressions[STORAGE_KEYS[self.kind][1]]

    def verilog(self, expression):
        names = [name for name in self.inputs + list(self.variables) if name in expression.pins()]
        table = [str(expression.value(dict(zip(names, bits)))) for bits in itertools.product((0, 1), repeat=len(names))]
        return verilog_function(names, table)

    def joined(self, pattern, *expressions):
        return self.verilog(Expression(pattern.format(*(f"({e.text})" for e in expressions))))

    def forced(self, assignment):
        """The state variables that clear and preset set in a full input assignment: None where neither is active,
        and a variable None where clear_preset_var leaves it unknown."""
        clear, preset = (key in self.expressions and self.expressions[key].value(assignment)
                         for key in ("clear", "preset"))
        if clear and preset:
            return tuple(BOTH_LEVEL.get(value) for value in self.both)
        if clear or preset:
            return (0, 1) if clear else (1, 0)
        return None

    def shown(self, output, assignment, state):
        """An output's level with the state variables at state, None where it needs one that is unknown."""
        values = dict(zip(self.variables, state))
        function = self.functions[output]
        if any(values[name] is None for name in function.pins() & set(self.variables)):
            return None
        return str(function.value({**assignment, **values}))


def read_expression(cell, key, text, names, what):
    try:
        expression = Expression(text)
    except AcsentError as error:
        raise AcsentError(f"{cell.name}: {key}: {error}")
    unknown = sorted(expression.pins() - set(names))
    if unknown:
        raise AcsentError(f"{cell.name}: {key} {text!r} names {', '.join(unknown)}, which is not {what}")
    return expression


def read_behaviour(cell, group):
    inputs = [pin for pin, direction in cell.pins.items() if direction == "input"]
    outputs = [pin for pin, direction in cell.pins.items() if direction != "input"]
    if len(group.variables) != 2:
        raise AcsentError(f"{cell.name}: the {group.kind} group names {len(group.variables)} state variables, not two")
    clash = sorted(set(group.variables) & set(cell.pins))
    if clash:
        raise AcsentError(f"{cell.name}: state variable {clash[0]} is also a pin")
    expressions = {}
    for key in STORAGE_KEYS[group.kind] + ("clear", "preset"):
        if key in group.attributes:
            expressions[key] = read_expression(cell, key, group.attributes[key], inputs, "an input pin")
        elif key in STORAGE_KEYS[group.kind]:
            raise AcsentError(f"{cell.name}: the {group.kind} group has no {key}")
    both = tuple(group.attributes.get(f"clear_preset_var{n}", "X") for n in (1, 2))
    for n, value in enumerate(both, 1):
        if value not in BOTH_ACTIVE:
            raise AcsentError(f"{cell.name}: clear_preset_var{n} {value} is not modelled")
    functions = {}
    for output in outputs:
        if output not in cell.functions:
            raise AcsentError(f"{cell.name}: pin {output} has no function in the Liberty")
        functions[output] = read_expression(cell, f"function of {output}", cell.functions[output],
                                            inputs + list(group.variables), "an input pin or a state variable")
    return Behaviour(cell.name, group.kind, group.variables, inputs, expressions, functions, both)


def check_storage(behaviour, storage):
    """The Liberty's group against the storage read from the netlist: kind, clock and its edge or level, each
    output after a capture, and what clear and preset force."""
    cell = behaviour.cell
    if storage.kind != behaviour.kind:
        found = "a clock gate" if storage.kind == "clock_gate" else f"a {storage.kind}"
        raise AcsentError(f"{cell}: the Liberty has a {behaviour.kind} group and the netlist is {found}")
    clock_key, stored_key = STORAGE_KEYS[behaviour.kind]
    clock = behaviour.clock
    levels = [clock.value({storage.clock: level}) if clock.pins() == {storage.clock} else None for level in (0, 1)]
    if levels != [1 - storage.active, storage.active]:
        raise AcsentError(f"{cell}: Liberty {clock_key} {clock.text!r} differs from the netlist's "
                          f"{storage.clock_expression()!r}")
    inactive = {pin: 1 - level for pin, level in storage.controls}
    for bits, values in sorted(storage.captured.items()):
        assignment = {**inactive, **dict(zip(storage.data, bits)), storage.clock: storage.active}
        stored = behaviour.stored.value(assignment)
        for output in storage.outputs:
            if behaviour.shown(output, assignment, (stored, 1 - stored)) != values[output]:
                raise AcsentError(f"{cell}: Liberty {stored_key} {behaviour.stored.text!r} through the function of "
                                  f"{output} differs from the netlist's at {state_text(dict(zip(storage.data, bits)))}")
    for bits in itertools.product((0, 1), repeat=len(storage.inputs)):
        assignment = dict(zip(storage.inputs, bits))
        state, derived = behaviour.forced(assignment), storage.forced.get(bits)
        if state is None and derived is None:
            continue
        agrees = state is not None and derived is not None and all(
            behaviour.shown(output, assignment, state) in (None, derived[output]) for output in storage.outputs)
        if not agrees:
            raise AcsentError(f"{cell}: Liberty clear and preset differ from the netlist's at {state_text(assignment)}")


def derived_storage(cell, group, netlists=None):
    behaviour = read_behaviour(cell, group)
    storage = derive(cell_netlist(cell.name, netlists))
    check_pins(cell, storage.inputs, storage.outputs)
    check_storage(behaviour, storage)
    return behaviour, storage


def sequential_paths(library, cell, behaviour):
    """A specify path for each related pin, output and edge: a rising_edge or falling_edge group gives an edge
    path whose data are the pins of the stored value, any other group with delays (a latch's data, clear and preset)
    a plain path. Each delay is the first entry of its table in the arc's first group that holds that table; a path
    that has one of the two tables gets one delay."""
    data = sorted(behaviour.stored.pins(), key=behaviour.inputs.index)
    data = data[0] if len(data) == 1 else f"({behaviour.verilog(behaviour.stored)})"
    found, counts = {}, Counter()
    for timing in cell.timing:
        if not any(table in timing.tables for table in DELAY_TABLES):
            continue
        name = f"{cell.name} {timing.pin}->{timing.output}"
        if timing.pin not in behaviour.inputs:
            raise AcsentError(f"{name}: related pin {timing.pin} is not an input, and a specify path must start at one")
        edge = EDGES.get(timing.timing_type.removesuffix("_edge"), "")
        if not edge and timing.timing_type not in PLAIN_TYPES:
            raise AcsentError(f"{name}: timing_type {timing.timing_type} has no specify path")
        key = (timing.pin, timing.output, edge)
        path = found.setdefault(key, Path(timing.pin, timing.output, {}, None, None, None, edge, data))
        counts[key] += 1
        for table_name, side in zip(DELAY_TABLES, ("rise", "fall")):
            if getattr(path, side) is None and table_name in timing.tables:
                value, point = first_entry(library, cell, timing, table_name)
                if path.point not in (None, point):
                    raise AcsentError(f"{name}: cell_rise and cell_fall start at different index points")
                setattr(path, side, value)
                path.point = point
    return list(found.values()), max(counts.values(), default=0) > 1


def limit_entry(library, cell, timing, table_name):
    indices = timing.tables[table_name][:2]
    values = timing.tables[table_name][2]
    if values.size == 0 or any(index is not None and len(index) == 0 for index in indices):
        raise AcsentError(f"{library.path}: {cell.name} {timing.pin}->{timing.output} {timing.timing_type} "
                          f"{table_name} is empty")
    return float(values[0][0]) * library.picoseconds, tuple(float(index[0]) for index in indices if index is not None)


def sequential_limits(library, cell, constraints):
    """Timing checks from the constraint groups: $setuphold from setup and hold, $recrem from recovery and removal
    (or the one check alone where only one group is written), and $width from min_pulse_width. A rise_constraint is
    the limit for the constrained pin's rising edge, and in a pulse width the high pulse's. Each limit is the first
    entry of its table in the arc's first group; groups of other kinds (non_seq_setup, skew) give no check."""
    first, counts = {}, Counter()
    for timing in constraints:
        kind, _, edge = timing.timing_type.rpartition("_")
        key = (timing.output, timing.pin, kind if edge in EDGES else timing.timing_type, EDGES.get(edge, ""))
        counts[key] += 1
        for table_name in CONSTRAINT_TABLES:
            if table_name in timing.tables and key + (table_name,) not in first:
                first[key + (table_name,)] = limit_entry(library, cell, timing, table_name)
    limits, points = [], set()
    for (pin, related, kind, edge, table_name), (value, point) in first.items():
        data = f"{TABLE_EDGES[table_name]} {pin}"
        if kind == "min_pulse_width":
            limits.append(Limit("$width", (data,), (value,)))
            points.add(point)
            continue
        pair = next((pair for pair in CHECKS if kind in pair), None)
        if pair is None:
            continue
        both, alone, other_alone, clocked = CHECKS[pair]
        clock = f"{edge} {related}"
        events = (clock, data) if clocked else (data, clock)
        partner = first.get((pin, related, pair[1], edge, table_name))
        if kind == pair[0] and partner:
            limits.append(Limit(both, events, (value, partner[0])))
            points.update((point, partner[1]))
        elif kind == pair[0]:
            # $setup alone takes the data event first
            limits.append(Limit(alone, events[::-1] if clocked else events, (value,)))
            points.add(point)
        elif (pin, related, pair[0], edge, table_name) not in first:
            limits.append(Limit(other_alone, events, (value,)))
            points.add(point)
    return limits, points, max(counts.values(), default=0) > 1


def where_delays(library, points):
    if len(points) != 1:
        return "the first index point of each table"
    slew, load = next(iter(points))
    scale, unit = library.load_unit
    return f"the first index point ({slew * library.picoseconds:g} ps, {load * scale:g} {unit})"


def where_limits(library, points):
    if len(points) != 1:
        return "the first index point of each table"
    point = next(iter(points))
    if not point:
        return "the one value of each table"
    return f"the first index point ({', '.join(f'{index * library.picoseconds:g} ps' for index in point)})"


def module_head(cell, outputs, inputs):
    return ["`timescale 1ps/1ps", "", "`celldefine", f"module {cell.name} ({', '.join(outputs + inputs)});",
            f"  output {', '.join(outputs)};", f"  input {', '.join(inputs)};", ""]


def specify_lines(comments, entries):
    if not entries:
        return []
    return ["", *(f"  // {comment}" for comment in comments), "  specify",
            *(f"    {entry.line()}" for entry in entries), "  endspecify"]


MODULE_TAIL = ["endmodule", "`endcelldefine", ""]


def module_text(library, cell, logic, paths):
    lines = module_head(cell, logic.outputs, logic.inputs)
    for output in logic.outputs:
        lines.append(f"  assign {output} = {verilog_function(logic.inputs, logic.truth_table(output))};")
    where = where_delays(library, {path.point for path in paths})
    lines += specify_lines([f"delays are cell_rise and cell_fall at {where}"], paths)
    return "\n".join(lines + MODULE_TAIL)


def branch_lines(branches, assign):
    """An if chain in an always block, a begin and end to each branch of (condition, {variable: value})."""
    lines = []
    for index, (condition, values) in enumerate(branches):
        lines.append(f"    {'if' if index == 0 else 'end else if'} ({condition}) begin")
        lines += [f"      {variable} {assign} {value};" for variable, value in values.items() if value is not None]
    return lines + ["    end"]


def storage_lines(behaviour):
    """The always blocks of the state variables. A flip-flop's clear and preset get a level-sensitive block of their
    own, beside the clocked one, because a single block with edges of both would keep the value of both active when
    one of them is released."""
    first, second = behaviour.variables
    stored = {first: behaviour.verilog(behaviour.stored), second: behaviour.joined("!{}", behaviour.stored)}
    forced = []
    controls = {key: behaviour.expressions[key] for key in ("clear", "preset") if key in behaviour.expressions}
    if len(controls) == 2:
        forced.append((behaviour.joined("{} * {}", *controls.values()),
                       dict(zip(behaviour.variables, (BOTH_ACTIVE[value] for value in behaviour.both)))))
    for key, expression in controls.items():
        levels = ("1'b0", "1'b1") if key == "clear" else ("1'b1", "1'b0")
        forced.append((behaviour.verilog(expression), dict(zip(behaviour.variables, levels))))
    if behaviour.kind == "latch":
        return ["  always @*", *branch_lines(forced + [(behaviour.verilog(behaviour.clock), stored)], "=")]
    pin = next(iter(behaviour.clock.pins()))
    edge = "posedge" if behaviour.clock.value({pin: 1}) else "negedge"
    lines = [f"  always @({edge} {pin})"]
    if forced:
        released = behaviour.joined("!(" + " + ".join("{}" for _ in controls) + ")", *controls.values())
        lines += branch_lines([(released, stored)], "<=")
        return lines + ["", "  always @*", *branch_lines(forced, "=")]
    return [lines[0] + " begin", *(f"    {variable} <= {value};" for variable, value in stored.items()), "  end"]


def sequential_text(library, cell, storage, behaviour, delays, limits):
    paths, several_paths = delays
    checks, points, several_checks = limits
    lines = module_head(cell, storage.outputs, storage.inputs)
    lines += [f"  reg {', '.join(behaviour.variables)};", "", *storage_lines(behaviour), ""]
    for output in storage.outputs:
        lines.append(f"  assign {output} = {behaviour.verilog(behaviour.functions[output])};")
    first_group = ", in each arc's first group"
    comments = []
    if paths:
        where = where_delays(library, {path.point for path in paths})
        comments.append(f"delays are cell_rise and cell_fall at {where}" + first_group * several_paths)
    if checks:
        where = where_limits(library, points)
        comments.append(f"limits are rise_constraint and fall_constraint at {where}" + first_group * several_checks)
    lines += specify_lines(comments, paths + checks)
    return "\n".join(lines + MODULE_TAIL)


def library_models(path, netlists=None):
    """Verilog text of every cell of a Liberty file: {cell: text}."""
    library = read_library(path)
    groups = read_storage(path)
    models = {}
    for cell in library.cells.values():
        if cell.name in groups:
            group = groups[cell.name]
            behaviour, storage = derived_storage(cell, group, netlists)
            models[cell.name] = sequential_text(library, cell, storage, behaviour,
                                                sequential_paths(library, cell, behaviour),
                                                sequential_limits(library, cell, group.constraints))
            continue
        logic = derived_logic(cell, netlists)
        models[cell.name] = module_text(library, cell, logic, cell_paths(library, cell, logic))
    return models

def save(models, out):
    os.makedirs(out, exist_ok=True)
    written = []
    for cell, content in models.items():
        target = os.path.join(out, f"{cell}.v")
        with open(target, "w") as handle:
            handle.write(content)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.verilog",
                                     description="Verilog models with specify paths for the cells of Liberty files")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    parser.add_argument("--out", default=os.path.join("build", "verilog"))
    parser.add_argument("--netlist", action="append", metavar="FILE",
                        help="read the cells from these SPICE files instead of the kit's; may repeat")
    args = parser.parse_args(argv)
    try:
        models, source = {}, {}
        for path in args.libraries:
            for cell, content in library_models(path, args.netlist).items():
                if cell in source:
                    raise AcsentError(f"{cell} is in both {source[cell]} and {path}")
                models[cell], source[cell] = content, path
        save(models, args.out)
        print(f"{len(models)} models written to {args.out}")
    except (AcsentError, OSError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
