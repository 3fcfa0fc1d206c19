import argparse
import os
import sys
from dataclasses import dataclass

from acsent import newcell
from acsent.arcs import derive_arcs
from acsent.compare import Expression
from acsent.errors import AcsentError
from acsent.liberty import read_library
from acsent.constants import cell_logic
from acsent.logic import HIGH, sum_of_products
from acsent.netlist import read_cell
from acsent.simulate import Corner

DELAY_TABLES = ("cell_rise", "cell_fall")


@dataclass
class Path:
    pin: str
    output: str
    side: dict
    rise: float
    fall: float
    point: tuple

    def line(self):
        delays = f"({self.pin} => {self.output}) = ({number(self.rise)}, {number(self.fall)});"
        if not self.side:
            return delays
        condition = " & ".join(pin if value else f"~{pin}" for pin, value in self.side.items())
        return f"if ({condition}) {delays}"


def number(value):
    # shortest text of the table entry, with the float noise of a unit conversion rounded off
    return repr(float(f"{value:.12g}"))


def derived_logic(cell, netlists=None):
    """The cell's logic from the kit's netlist, or from the one of the given netlist files that holds it."""
    if netlists:
        source = newcell.new_cells(netlists, [cell.name], None, need_area=False, need_flavour=False)[0]
        netlist = newcell.read_cell_file(cell.name, source.path, newcell.model_names(Corner().models))
    else:
        netlist = read_cell(cell.name)
    logic = cell_logic(netlist)
    logic.require_static()
    derived = {**{p: "input" for p in logic.inputs}, **{p: "output" for p in logic.outputs}}
    if derived != cell.pins:
        raise AcsentError(f"{cell.name}: Liberty pins {sorted(cell.pins.items())} differ from the netlist's "
                          f"{sorted(derived.items())}")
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


def module_text(library, cell, logic, paths):
    ports = logic.outputs + logic.inputs
    lines = ["`timescale 1ps/1ps", "", "`celldefine", f"module {cell.name} ({', '.join(ports)});",
             f"  output {', '.join(logic.outputs)};", f"  input {', '.join(logic.inputs)};", ""]
    for output in logic.outputs:
        lines.append(f"  assign {output} = {verilog_function(logic.inputs, logic.truth_table(output))};")
    if paths:
        points = {path.point for path in paths}
        if len(points) == 1:
            slew, load = points.pop()
            scale, unit = library.load_unit
            where = f"the first index point ({slew * library.picoseconds:g} ps, {load * scale:g} {unit})"
        else:
            where = "the first index point of each table"
        lines += ["", f"  // delays are cell_rise and cell_fall at {where}", "  specify"]
        lines += [f"    {path.line()}" for path in paths]
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def library_models(path, netlists=None):
    """Verilog text of every cell of a Liberty file: {cell: text}."""
    library = read_library(path)
    models = {}
    for cell in library.cells.values():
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
