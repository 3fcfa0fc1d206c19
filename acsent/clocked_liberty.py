import numpy as np
from liberty.types import Attribute, Group

from acsent import liberty
from acsent.arcs import sdf_text
from acsent.errors import AcsentError
from acsent.liberty import (ENERGY_DIGITS, POWER_TABLES, attribute, leakage_groups, mean_leakage, number_list, quoted,
                            scalar_group, table_group)
from acsent.sequential import storage_arcs

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def templates(results):
    """Every table template that the cells use, one a size and kind."""
    sizes = {"delay": set(), "constraint": set(), "pulse": set()}
    for found in results:
        sizes["delay"].add((len(found["delay"]["slews"]), len(found["delay"]["loads"])))
        for arc in found.get("transparent", []):
            sizes["delay"].add((len(arc["slews"]), len(arc["loads"])))
        for group in found["constraints"]:
            if group["timing_type"] == "min_pulse_width":
                sizes["pulse"].add(len(group["slews"]))
            else:
                sizes["constraint"].add((len(group["data_slews"]), len(group["clock_slews"])))
        for pin in found["pins"].values():
            sizes["pulse"].add(len(pin["slews"]))
    groups = []
    for rows, columns in sorted(sizes["delay"]):
        for kind, name, first in (("lu_table_template", "delay_template", "input_net_transition"),
                                  ("power_lut_template", "power_template", "input_transition_time")):
            groups.append(template(kind, f"{name}_{rows}x{columns}",
                                   [(first, rows), ("total_output_net_capacitance", columns)]))
    for rows, columns in sorted(sizes["constraint"]):
        groups.append(template("lu_table_template", f"constraint_template_{rows}x{columns}",
                               [("constrained_pin_transition", rows), ("related_pin_transition", columns)]))
    for rows in sorted(sizes["pulse"]):
        groups.append(template("lu_table_template", f"mpw_constraint_template_{rows}",
                               [("constrained_pin_transition", rows)]))
        groups.append(template("power_lut_template", f"passive_power_template_{rows}",
                               [("input_transition_time", rows)]))
    return groups


def template(kind, name, variables):
    group = Group(kind, [name])
    for number, (variable, size) in enumerate(variables, 1):
        attribute(group, f"variable_{number}", variable)
    for number, (_, size) in enumerate(variables, 1):
        group.attributes.append(Attribute(f"index_{number}", [number_list(range(1, size + 1))]))
    return group


def row_group(name, template_name, index, values, digits=6):
    group = Group(name, [template_name])
    group.attributes.append(Attribute("index_1", [number_list(index)]))
    group.attributes.append(Attribute("values", [number_list(values, digits)]))
    return group


def missing_parts(cell, found):
    """Every timing group that the cell's storage gives and the results lack, and every table that missed its
    bound, so that a cell is written whole or not at all."""
    missing = []
    delay = found.get("delay")
    if not delay:
        return ["no clock to output tables"]
    for miss in delay.get("misses", []):
        missing.append(f"{miss['output']} {miss['table']} misses by {miss['error_ps']:+.2f} ps at {miss['slew']:g} ps, "
                       f"{miss['load']:g} fF")
    groups = {(g["pin"], g["timing_type"], g["when"]) for g in found.get("constraints", [])}
    transparent = {(a["pin"], a["output"], a["when"]) for a in found.get("transparent", [])}
    for arc in storage_arcs(cell.storage):
        if arc.timing_type in ("rising_edge", "falling_edge"):
            if arc.pin not in delay["tables"]:
                missing.append(f"{arc.pin} has no {arc.timing_type} tables")
        elif arc.timing_type == "combinational":
            if (arc.related, arc.pin, arc.when) not in transparent:
                missing.append(" ".join(filter(None, (arc.related, "to", arc.pin, arc.when, "has no tables"))))
        elif (arc.pin, arc.timing_type, arc.when) not in groups:
            missing.append(" ".join(filter(None, (arc.pin, arc.timing_type, arc.when, "has no tables"))))
    if not found.get("leakage"):
        missing.append("no leakage")
    return missing


def cell_group(cell, found, area, units):
    missing = missing_parts(cell, found)
    if missing:
        raise AcsentError(f"{cell.cell} is not written, because it would not be whole: {'; '.join(missing)}")
    watts, joules = units
    storage = cell.storage
    group = Group("cell", [cell.cell])
    attribute(group, "area", area)
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pg = Group("pg_pin", [supply])
        attribute(pg, "pg_type", kind)
        attribute(pg, "voltage_name", quoted(supply))
        group.groups.append(pg)
    group.groups.extend(leakage_groups(found["leakage"], watts))
    attribute(group, "cell_leakage_power", round(mean_leakage(found["leakage"]) / watts, 6))
    arcs = storage_arcs(storage)
    for pin in storage.inputs:
        group.groups.append(input_pin(cell, found, pin, arcs, joules))
    functions = storage.functions()
    delay = found["delay"]
    for output in storage.outputs:
        pin_group = Group("pin", [output])
        for key, value in (("direction", "output"), ("related_power_pin", "VDD"), ("related_ground_pin", "VSS"),
                           ("function", quoted(functions[output])), ("max_capacitance", max(delay["loads"])),
                           ("max_transition", max(delay["slews"]))):
            attribute(pin_group, key, value)
        for arc in arcs:
            if arc.pin != output:
                continue
            if arc.timing_type in ("rising_edge", "falling_edge"):
                pin_group.groups.append(delay_timing(arc, delay["slews"], delay["loads"], delay["tables"][output]))
            elif arc.timing_type == "combinational":
                table = next(a for a in found["transparent"] if (a["pin"], a["output"], a["when"]) ==
                             (arc.related, arc.pin, arc.when))
                pin_group.groups.append(delay_timing(arc, table["slews"], table["loads"], table["tables"]))
        pin_group.groups.extend(output_power(storage.clock, delay, output, joules))
        group.groups.append(pin_group)
    kind_group = Group(storage.kind, ["IQ", "IQN"])
    for line in storage.group_text()[1:]:
        key, value = (part.strip() for part in line.split(":", 1))
        attribute(kind_group, key, quoted(value.strip('"')))
    group.groups.append(kind_group)
    return group


def delay_timing(arc, slews, loads, tables):
    size = f"delay_template_{len(slews)}x{len(loads)}"
    timing = Group("timing", [])
    attribute(timing, "related_pin", quoted(arc.related))
    attribute(timing, "timing_sense", arc.sense)
    attribute(timing, "timing_type", arc.timing_type)
    if arc.when:
        attribute(timing, "when", quoted(arc.when))
    for name in DELAY_TABLES:
        timing.groups.append(table_group(name, size, slews, loads, tables[name]))
    return timing


def output_power(clock, delay, output, joules):
    size = f"power_template_{len(delay['slews'])}x{len(delay['loads'])}"
    groups = []
    for supply in ("VDD", "VSS"):
        power = Group("internal_power", [])
        attribute(power, "related_pin", quoted(clock))
        attribute(power, "related_pg_pin", supply)
        for name in POWER_TABLES:
            if supply == "VSS":
                power.groups.append(scalar_group(name, 0.0))
                continue
            values = np.asarray(delay["tables"][output][name], float) * 1e-15 / joules
            power.groups.append(table_group(name, size, delay["slews"], delay["loads"], values, ENERGY_DIGITS))
        groups.append(power)
    return groups


def input_pin(cell, found, pin, arcs, joules):
    group = Group("pin", [pin])
    charges = found["pins"].get(pin)
    if charges is None:
        raise AcsentError(f"{cell.cell}: {pin} has no capacitance")
    rise, fall = charges["rise_capacitance"], charges["fall_capacitance"]
    attribute(group, "direction", "input")
    if pin == cell.clock:
        attribute(group, "clock", "true")
    for key, value in (("related_power_pin", "VDD"), ("related_ground_pin", "VSS"),
                       ("capacitance", round(max(rise, fall), 6)), ("rise_capacitance", round(rise, 6)),
                       ("fall_capacitance", round(fall, 6))):
        attribute(group, key, value)
    for arc in arcs:
        if arc.pin != pin or arc.timing_type in ("combinational", "rising_edge", "falling_edge"):
            continue
        entry = next(g for g in found["constraints"] if (g["pin"], g["timing_type"], g["when"]) ==
                     (arc.pin, arc.timing_type, arc.when))
        timing = Group("timing", [])
        attribute(timing, "related_pin", quoted(arc.related))
        attribute(timing, "timing_type", arc.timing_type)
        if arc.when:
            attribute(timing, "when", quoted(arc.when))
            if len(arc.states) == 1:
                side = {p: v for p, v in sorted(next(iter(arc.states))) if p != arc.free}
                attribute(timing, "sdf_cond", quoted(sdf_text(side)))
        for name in CONSTRAINT_TABLES:
            if name not in entry:
                continue
            if arc.timing_type == "min_pulse_width":
                timing.groups.append(row_group(name, f"mpw_constraint_template_{len(entry['slews'])}",
                                               entry["slews"], entry[name]))
            else:
                size = f"constraint_template_{len(entry['data_slews'])}x{len(entry['clock_slews'])}"
                timing.groups.append(table_group(name, size, entry["data_slews"], entry["clock_slews"], entry[name]))
        group.groups.append(timing)
    for supply in ("VDD", "VSS"):
        power = Group("internal_power", [])
        attribute(power, "related_pg_pin", supply)
        size = f"passive_power_template_{len(charges['slews'])}"
        for name in POWER_TABLES:
            if supply == "VSS":
                power.groups.append(scalar_group(name, 0.0))
                continue
            values = np.asarray(charges[name], float) * 1e-15 / joules
            power.groups.append(row_group(name, size, charges["slews"], values, ENERGY_DIGITS))
        group.groups.append(power)
    return group


def build_library(name, header, cells, results):
    """A library of clocked cells from the shipped header, each cell written whole or left out by the caller."""
    for cell, found in zip(cells, results):
        missing = missing_parts(cell, found)
        if missing:
            raise AcsentError(f"{cell.cell} is not written, because it would not be whole: {'; '.join(missing)}")
    library = liberty.library_head(name, header)
    library.groups.extend(templates(results))
    units = liberty.power_units(header)
    for cell, found in zip(cells, results):
        library.groups.append(cell_group(cell, found, liberty.lef_area(cell.cell), units))
    return library
