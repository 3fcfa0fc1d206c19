import glob
import gzip
import os
import re
import tempfile
from dataclasses import dataclass, field, replace

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from acsent.arcs import Arc, derive_arcs, moves_port, timing_groups
from acsent.errors import AcsentError
from acsent.grid import TABLES
from acsent.linear import edge_tables
from acsent.logic import sum_of_products
from acsent.netlist import split_cell_name

KIT_FLAVOUR = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
HEADER_KEYS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)
_text_cache = {}
TIME_UNITS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
LOAD_UNITS = {"ff": "fF", "pf": "pF"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
POWER_TABLES = ("rise_power", "fall_power")
# energies are written to four significant figures, within a hundredth of their 5 % bound, to keep the sample small
ENERGY_DIGITS = 4



def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise AcsentError("FLOW_HOME is not set")
    return home


def shipped_libraries(flavour, process="TT", root=None):
    root = root or os.path.join(flow_home(), "platforms", "asap7", "lib", "NLDM")
    kit = KIT_FLAVOUR[flavour]
    found = sorted(glob.glob(os.path.join(root, f"asap7sc7p5t_*_{kit}_{process}_nldm_*.lib*")))
    found = [p for p in found if "FAKE" not in p]
    if not found:
        raise AcsentError(f"no shipped {kit} {process} Liberty under {root}")
    return found


def read_text(path):
    if path not in _text_cache:
        if not os.path.exists(path):
            raise AcsentError(f"{path}: shipped Liberty not found")
        opener = gzip.open if path.endswith(".gz") else open
        with opener(path, "rt") as handle:
            _text_cache[path] = handle.read()
    return _text_cache[path]


CELL_HEAD = re.compile(r"^\s*cell\s*\(\s*\"?([^\"\s()]+)\"?\s*\)", re.M)
_cell_start_cache = {}


def cell_starts(path):
    """Where each cell group of a shipped file begins, found in one pass over the file."""
    if path not in _cell_start_cache:
        starts = {}
        for match in CELL_HEAD.finditer(read_text(path)):
            starts.setdefault(match.group(1), match.start())
        _cell_start_cache[path] = starts
    return _cell_start_cache[path]


BRACE = re.compile(r"[{}]")
# groups of numbers, which hold no group of their own
TABLE_GROUP = re.compile(r"\b(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|"
                         r"rise_constraint|fall_constraint|receiver_capacitance\w*|ocv_\w+|output_current_\w+)"
                         r"\s*\([^()]*\)\s*\{[^{}]*\}")
# and the power groups, which hold no group once their tables are cut out
POWER_GROUP = re.compile(r"\b(?:internal_power|leakage_power)\s*\([^()]*\)\s*\{[^{}]*\}")


def group_span(text, start):
    """End of the brace group that opens after start."""
    depth = 0
    opened = text.index("{", start)
    for match in BRACE.finditer(text, opened):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return match.end()
    raise AcsentError("unbalanced braces in Liberty")


def parse_group(text, what):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise AcsentError(f"{what}: Liberty does not parse ({type(error).__name__}: {str(error)[:200]})")


class ShippedCell:
    def __init__(self, path, group):
        self.path = path
        self.group = group


_outline_cache = {}


def shipped_cell(cell, process="TT", paths=None, tables=True):
    """The shipped cell group, parsed on its own so the large files are never parsed whole. Without tables, every
    group of numbers is cut out before parsing, which leaves pins, functions and timing groups' attributes."""
    _, flavour = split_cell_name(cell)
    key = (cell, process, tuple(paths or ()))
    if not tables and key in _outline_cache:
        return _outline_cache[key]
    for path in paths or shipped_libraries(flavour, process):
        text = read_text(path)
        start = cell_starts(path).get(cell)
        if start is not None:
            end = group_span(text, start)
            if tables:
                return ShippedCell(path, parse_group(text[start:end], f"{path} {cell}"))
            body = POWER_GROUP.sub("", TABLE_GROUP.sub("", text[start:end]))
            _outline_cache[key] = ShippedCell(path, parse_group(body, f"{path} {cell}"))
            return _outline_cache[key]
    raise AcsentError(f"{cell}: not in the shipped {KIT_FLAVOUR[flavour]} {process} Liberty")


def shipped_header(flavour, process="TT", paths=None):
    path = (paths or shipped_libraries(flavour, process))[0]
    text = read_text(path)
    first = re.search(r"^\s*(cell|lu_table_template|power_lut_template)\s*\(", text, re.M)
    if not first:
        raise AcsentError(f"{path}: no library header")
    library = parse_group(text[:first.start()] + "}\n", path)
    values = {}
    for key in HEADER_KEYS:
        value = library.get(key)
        if value is None:
            attributes = library.get_attributes(key)
            value = attributes[0] if attributes else None
        if value is None:
            raise AcsentError(f"{path}: header has no {key}")
        values[key] = value
    values["voltage_map"] = [list(a) for a in library.get_attributes("voltage_map")]
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise AcsentError(f"{path}: header has no operating_conditions")
    values["operating_conditions"] = (conditions[0].args[0], {
        key: conditions[0][key] for key in ("process", "temperature", "voltage")})
    values["path"] = path
    return values


def index_grid(shipped):
    """Slew and load index of the cell's first delay table."""
    for pin in shipped.group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name in ("cell_rise", "cell_fall"):
                    return list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])
    raise AcsentError(f"{shipped.path}: cell has no delay table")


def lef_area(cell, root=None):
    _, flavour = split_cell_name(cell)
    root = root or os.path.join(flow_home(), "platforms", "asap7", "lef")
    paths = glob.glob(os.path.join(root, f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
    if not paths:
        raise AcsentError(f"no {flavour} cell LEF under {root}")
    return macro_area(cell, sorted(paths)[-1])


def macro_area(cell, path):
    """Width times height of the cell's MACRO in a LEF file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AcsentError(f"{path}: {error}")
    match = re.search(r"^\s*MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^\s*END\s+" + re.escape(cell) + r"\s*$", text,
                      re.M | re.S)
    if not match:
        raise AcsentError(f"{cell}: not in {path}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise AcsentError(f"{cell}: the MACRO in {path} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def number_list(values, digits=6):
    return EscapedString(", ".join(f"{v:.{digits}g}" for v in values))


def table_group(name, template, slews, loads, values, digits=6):
    group = Group(name, [template])
    group.attributes.append(Attribute("index_1", [number_list(slews)]))
    group.attributes.append(Attribute("index_2", [number_list(loads)]))
    rows = [number_list(row, digits) for row in np.asarray(values, float)]
    group.attributes.append(Attribute("values", rows))
    return group


def scalar_group(name, value):
    group = Group(name, ["scalar"])
    group.attributes.append(Attribute("values", [number_list([value])]))
    return group


def attribute(group, key, value):
    group.attributes.append(Attribute(key, value))


def quoted(text):
    return EscapedString(text)


def unit_value(text, symbol):
    """A Liberty unit such as "1pW" or "1V" in SI units."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnum]?)" + symbol + r"\s*", str(text).strip('"'))
    if not match:
        raise AcsentError(f"unit {text} does not read as {symbol}")
    return float(match.group(1)) * SCALES[match.group(2)]


def power_units(header):
    """Watts of the leakage unit and joules of the energy unit, which is the load unit times the voltage unit
    squared."""
    amount, unit = header["capacitive_load_unit"]
    farads = float(amount) * {"ff": 1e-15, "pf": 1e-12}[str(unit).lower()]
    return unit_value(header["leakage_power_unit"], "W"), farads * unit_value(header["voltage_unit"], "V") ** 2


def library_head(name, header):
    """A library group holding the shipped header's units, thresholds and operating conditions."""
    library = Group("library", [name])
    for key in ("delay_model",):
        attribute(library, key, header[key])
    for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        attribute(library, key, quoted(str(header[key]).strip('"')))
    capacitive = header["capacitive_load_unit"]
    attribute(library, "capacitive_load_unit", list(capacitive))
    for key in HEADER_KEYS[7:]:
        attribute(library, key, header[key])
    for supply, value in header["voltage_map"]:
        if supply in ("VDD", "VSS"):
            attribute(library, "voltage_map", [supply, value])
    condition, values = header["operating_conditions"]
    operating = Group("operating_conditions", [condition])
    for key, value in values.items():
        attribute(operating, key, value)
    library.groups.append(operating)
    attribute(library, "default_operating_conditions", condition)
    return library


def build_library(name, header, cells, kit_form=()):
    """A library group from the shipped header values and characterised cells. Cells named in kit_form take the
    kit's form, for a scratch study that is never released."""
    library = library_head(name, header)
    sizes = sorted({(len(m.slews), len(m.loads)) for c in cells for m in c.arcs})
    for kind, name, slew in (("lu_table_template", "delay_template", "input_net_transition"),
                             ("power_lut_template", "power_template", "input_transition_time")):
        for rows, columns in sizes:
            template = Group(kind, [f"{name}_{rows}x{columns}"])
            attribute(template, "variable_1", slew)
            attribute(template, "variable_2", "total_output_net_capacitance")
            template.attributes.append(Attribute("index_1", [number_list(range(1, rows + 1))]))
            template.attributes.append(Attribute("index_2", [number_list(range(1, columns + 1))]))
            library.groups.append(template)
    units = power_units(header)
    for cell in cells:
        library.groups.append(kit_form_group(cell, units) if cell.cell in kit_form else cell_group(cell, units))
    return library


def missing_parts(model):
    """Every arc from a primary input and every sensitising state that the cell's logic gives and the model would not
    write, and every output left with a function and no timing group. A cell is written whole or not at all, because
    OpenSTA takes an output with no timing group as a startpoint and times a missing state by a faster one."""
    found = []
    models = {(m.arc.pin, m.arc.output): m for m in model.arcs if not m.arc.from_output}
    for arc in derive_arcs(model.logic):
        if arc.from_output:
            continue
        arc_model = models.get((arc.pin, arc.output))
        if arc_model is None:
            found.append(f"arc {arc.name} has no model")
            continue
        if not arc_model.written:
            found.append(f"arc {arc.name} is not written: {miss_text(arc_model.worst_miss)}")
            continue
        sides = [state.side for state in arc_model.arc.states]
        for state in arc.states:
            if state.side not in sides:
                found.append(f"state {state.when} of {arc.name} has no tables")
    for output in model.logic.outputs:
        # an output whose function is a constant (a tie cell) has no arc to time
        if set(model.logic.truth_table(output)) <= {"0"} or set(model.logic.truth_table(output)) <= {"1"}:
            continue
        if not any(m.arc.output == output for m in model.written_arcs()):
            found.append(f"output {output} has a function and no timing group")
    return found


def miss_text(worst):
    if not worst:
        return "no measured error"
    return (f"{worst['table']} misses by {worst['error_ps']:+.2f} ps ({worst['error_pct']:+.1f} %) at "
            f"{worst['slew']:g} ps, {worst['load']:g} fF")


def cell_group(model, units):
    missing = missing_parts(model)
    if missing:
        raise AcsentError(f"{model.cell} is not written, because it would not be whole: {'; '.join(missing)}")
    return assemble_cell(model, lambda output: [group for m in model.written_arcs() if m.arc.output == output
                                                for group in arc_timing_groups(m)], units)


def kit_form_group(model, units):
    """A cell for a scratch study only, never released: timing groups from an output port to the output it drives,
    and from each input only in the states in which that port holds, as the kit writes FAx1."""
    def timing(output):
        groups = []
        for arc_model in model.arcs:
            if arc_model.arc.output != output or not (arc_model.written or arc_model.arc.from_output):
                continue
            if arc_model.arc.from_output:
                groups.extend(arc_timing_groups(arc_model))
                continue
            ports = model.logic.driven_by_output(output)
            holding = [k for k, state in enumerate(arc_model.arc.states)
                       if not any(moves_port(model.logic, arc_model.arc.pin, state, port) for port in ports)]
            if holding:
                arc = Arc(arc_model.arc.pin, output, [arc_model.arc.states[k] for k in holding])
                held = replace(arc_model, arc=arc, decks=[arc_model.decks[k] for k in holding],
                               results={new: arc_model.results[old] for new, old in enumerate(holding)})
                groups.extend(arc_timing_groups(held))
        return groups
    return assemble_cell(model, timing, units)


def assemble_cell(model, timing, units):
    watts, joules = units
    cell = Group("cell", [model.cell])
    attribute(cell, "area", model.area)
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pg = Group("pg_pin", [supply])
        attribute(pg, "pg_type", kind)
        attribute(pg, "voltage_name", quoted(supply))
        cell.groups.append(pg)
    if not model.leakage:
        raise AcsentError(f"{model.cell} is not written, because it has no leakage")
    cell.groups.extend(leakage_groups(model.leakage, watts))
    attribute(cell, "cell_leakage_power", round(mean_leakage(model.leakage) / watts, 6))
    for pin in model.logic.inputs:
        group = Group("pin", [pin])
        rise, fall = model.capacitance[pin]
        for key, value in (("direction", "input"), ("related_power_pin", "VDD"), ("related_ground_pin", "VSS"),
                           ("capacitance", round(max(rise, fall), 6)), ("rise_capacitance", round(rise, 6)),
                           ("fall_capacitance", round(fall, 6))):
            attribute(group, key, value)
        cell.groups.append(group)
    for output in model.logic.outputs:
        group = Group("pin", [output])
        arcs = [m for m in model.arcs if m.arc.output == output and m.written]
        function = sum_of_products(model.logic.inputs, model.logic.truth_table(output))
        for key, value in (("direction", "output"), ("related_power_pin", "VDD"), ("related_ground_pin", "VSS"),
                           ("function", quoted(function))):
            attribute(group, key, value)
        if arcs:
            attribute(group, "max_capacitance", max(max(m.loads) for m in arcs))
            attribute(group, "max_transition", max(max(m.slews) for m in arcs))
        group.groups.extend(timing(output))
        group.groups.extend(g for m in arcs if not m.arc.from_output for g in internal_power_groups(m, joules))
        cell.groups.append(group)
    return cell


def mean_leakage(states):
    return float(np.mean([state["power_w"] for state in states]))


def leakage_groups(states, watts):
    """A VDD group per full input state with its value and a VSS group of zero, and the mean of the states as the
    group with no when, in the kit's form. The whole leakage is VDD's, because the supply current of a static state
    flows from VDD to VSS."""
    groups = []
    whens = [state["when"] for state in states if state["when"]] + [""]
    values = [state["power_w"] for state in states if state["when"]] + [mean_leakage(states)]
    for when, value in zip(whens, values):
        for supply, written in (("VDD", value / watts), ("VSS", 0.0)):
            group = Group("leakage_power", [])
            attribute(group, "value", round(written, 6))
            if when:
                attribute(group, "when", quoted(when))
            attribute(group, "related_pg_pin", supply)
            groups.append(group)
    return groups


def internal_power_groups(model, joules):
    """The energy of each output edge on VDD and a scalar zero on VSS, a group per sensitising state where the arc
    has several. OpenSTA adds a pin's VDD and VSS groups, so each edge's energy is written once."""
    template = f"power_template_{len(model.slews)}x{len(model.loads)}"
    states = model.arc.states
    groups = []
    for index, state in enumerate(states):
        for supply in ("VDD", "VSS"):
            group = Group("internal_power", [])
            attribute(group, "related_pin", quoted(model.arc.pin))
            if len(states) > 1:
                attribute(group, "when", quoted(state.when))
            attribute(group, "related_pg_pin", supply)
            for name in POWER_TABLES:
                if supply == "VSS":
                    group.groups.append(scalar_group(name, 0.0))
                    continue
                values = model.table(index, name) * 1e-15 / joules
                group.groups.append(table_group(name, template, model.slews, model.loads, values, ENERGY_DIGITS))
            groups.append(group)
    return groups


def arc_timing_groups(model):
    template = f"delay_template_{len(model.slews)}x{len(model.loads)}"
    groups = []
    for planned in timing_groups(model.arc):
        if planned.state is None and len(model.arc.states) > 1:
            tables = model.default_tables()
        else:
            index = model.arc.states.index(planned.state) if planned.state else 0
            tables = {name: model.table(index, name) for name in edge_tables(planned.timing_type)}
        timing = Group("timing", [])
        attribute(timing, "related_pin", quoted(model.arc.pin))
        attribute(timing, "timing_sense", planned.sense)
        attribute(timing, "timing_type", planned.timing_type)
        if planned.state is not None:
            attribute(timing, "when", quoted(planned.state.when))
            attribute(timing, "sdf_cond", quoted(planned.state.sdf_cond))
        for name in edge_tables(planned.timing_type):
            timing.groups.append(table_group(name, template, model.slews, model.loads, tables[name]))
        groups.append(timing)
    return groups


def write_library(path, library, comment=""):
    """Write atomically, so a failed run leaves no partial file."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=os.path.dirname(path) or ".", suffix=".part")
    try:
        with os.fdopen(handle, "w") as out:
            if comment:
                out.write("/* " + comment.replace("*/", "* /") + " */\n")
            out.write(str(library) + "\n")
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


@dataclass
class Timing:
    output: str
    pin: str
    when: str
    timing_type: str
    tables: dict
    sense: str = ""


@dataclass
class Power:
    output: str
    pin: str
    when: str
    supply: str
    tables: dict


@dataclass
class LibraryCell:
    name: str
    pins: dict
    functions: dict
    timing: list = field(default_factory=list)
    power: list = field(default_factory=list)
    # (when, supply) to the value in the library's leakage unit
    leakage: dict = field(default_factory=dict)


@dataclass
class Library:
    path: str
    picoseconds: float
    load_unit: tuple
    cells: dict
    # watts of the leakage unit and joules of the energy unit, where the header gives them
    power_units: tuple = None


def text(value):
    return str(value).strip().strip('"')


def written_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise AcsentError(f"{path}: Liberty not found")


def read_library(path):
    """Units, cells, pins, functions and timing groups with their tables, of a Liberty file acsent wrote."""
    content = written_text(path)
    try:
        library = parse_liberty(content)
    except Exception as error:
        raise AcsentError(f"{path}: Liberty does not parse ({type(error).__name__}: {str(error)[:120]})")
    if library.group_name != "library":
        raise AcsentError(f"{path}: no library group")
    unit = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(fs|ps|ns|us)", text(library.get("time_unit") or ""), re.I)
    if not unit:
        raise AcsentError(f"{path}: no time_unit that reads as a time")
    picoseconds = float(unit.group(1)) * TIME_UNITS[unit.group(2).lower()]
    loads = library.get_attributes("capacitive_load_unit")
    if not loads or len(loads[0]) != 2 or str(loads[0][1]).lower() not in LOAD_UNITS:
        raise AcsentError(f"{path}: no capacitive_load_unit in ff or pf")
    load_unit = (float(loads[0][0]), LOAD_UNITS[str(loads[0][1]).lower()])
    cells = {}
    for group in library.get_groups("cell"):
        cell = read_cell_group(path, group)
        if cell.name in cells:
            raise AcsentError(f"{path}: cell {cell.name} is defined twice")
        cells[cell.name] = cell
    if not cells:
        raise AcsentError(f"{path}: no cell")
    units = None
    if library.get("leakage_power_unit") is not None and library.get("voltage_unit") is not None:
        units = power_units({"capacitive_load_unit": loads[0], "leakage_power_unit": library.get("leakage_power_unit"),
                             "voltage_unit": library.get("voltage_unit")})
    return Library(path, picoseconds, load_unit, cells, units)


def table_arrays(table):
    """(index_1, index_2, values) of a table group, an index being None where the table has none (a scalar or a
    table of one variable)."""
    indices = [table.get_array(key)[0] if table.get(key) is not None else None for key in ("index_1", "index_2")]
    if str(table.args[0]) != "scalar" and indices[0] is None:
        raise AcsentError(f"{table.group_name} ({table.args[0]}) has no index_1")
    return indices[0], indices[1], table.get_array("values")


def read_cell_group(path, group):
    cell = LibraryCell(text(group.args[0]), {}, {})
    for pin in group.get_groups("pin"):
        name = text(pin.args[0])
        direction = pin.get("direction")
        if direction is None:
            raise AcsentError(f"{path}: {cell.name} pin {name} has no direction")
        cell.pins[name] = text(direction)
        if pin.get("function") is not None:
            cell.functions[name] = text(pin.get("function"))
        for timing in pin.get_groups("timing"):
            related = timing.get("related_pin")
            if related is None:
                raise AcsentError(f"{path}: {cell.name} pin {name} has a timing group with no related_pin")
            tables = {}
            for table_name in TABLES:
                found = timing.get_groups(table_name)
                if len(found) > 1:
                    raise AcsentError(f"{path}: {cell.name} pin {name} has a timing group with two {table_name}")
                if found:
                    tables[table_name] = table_arrays(found[0])
            cell.timing.append(Timing(name, text(related), text(timing.get("when") or ""),
                                      text(timing.get("timing_type") or "combinational"), tables,
                                      text(timing.get("timing_sense") or "")))
        for power in pin.get_groups("internal_power"):
            # a group with no related_pin is the pin's own energy, passive power on an input
            related, supply = power.get("related_pin") or "", power.get("related_pg_pin")
            if supply is None:
                raise AcsentError(f"{path}: {cell.name} pin {name} has an internal_power group with no "
                                  "related_pg_pin")
            tables = {}
            for table_name in POWER_TABLES:
                found = power.get_groups(table_name)
                if len(found) != 1:
                    raise AcsentError(f"{path}: {cell.name} pin {name} has an internal_power group with "
                                      f"{len(found)} {table_name}")
                if text(found[0].args[0]) == "scalar":
                    # one value at every slew and load
                    tables[table_name] = (None, None, found[0].get_array("values"))
                    continue
                tables[table_name] = table_arrays(found[0])
            cell.power.append(Power(name, text(related), text(power.get("when") or ""), text(supply), tables))
    for leakage in group.get_groups("leakage_power"):
        value, supply = leakage.get("value"), leakage.get("related_pg_pin")
        if value is None or supply is None:
            raise AcsentError(f"{path}: {cell.name} has a leakage_power group with no value or related_pg_pin")
        key = (text(leakage.get("when") or ""), text(supply))
        if key in cell.leakage:
            raise AcsentError(f"{path}: {cell.name} has two leakage_power groups for {key[0] or 'always'} on {key[1]}")
        cell.leakage[key] = float(value)
    return cell


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass
class StorageGroup:
    """The ff or latch group of a cell: its two state variables, its attributes as text (clocked_on, next_state,
    enable, data_in, clear, preset, clear_preset_var1 and 2), and every timing group of the cell that holds a
    rise_constraint or fall_constraint table, which read_library leaves out. A constraint table is (index_1, index_2,
    values), an index being None where the table has none."""
    kind: str
    variables: tuple
    attributes: dict
    constraints: list = field(default_factory=list)


def read_storage(path):
    """The ff or latch group of each cell of a Liberty file acsent wrote that has one: {cell: StorageGroup}."""
    library = parse_group(written_text(path), path)
    found = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        storage = [g for g in group.groups if g.group_name in ("ff", "latch")]
        if not storage:
            continue
        if len(storage) > 1:
            raise AcsentError(f"{path}: {name} holds {len(storage)} ff and latch groups, not one")
        attributes = {a.name: text(a.value) for a in storage[0].attributes}
        constraints = []
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                tables = {key: table_arrays(found_table[0]) for key in CONSTRAINT_TABLES
                          if (found_table := timing.get_groups(key))}
                if not tables:
                    continue
                related = timing.get("related_pin")
                if related is None:
                    raise AcsentError(f"{path}: {name} pin {text(pin.args[0])} has a timing group with no related_pin")
                constraints.append(Timing(text(pin.args[0]), text(related), text(timing.get("when") or ""),
                                          text(timing.get("timing_type") or ""), tables))
        found[name] = StorageGroup(storage[0].group_name, tuple(text(a) for a in storage[0].args), attributes,
                                   constraints)
    return found
