import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from acsent import liberty, measure, pool
from acsent.characterise import thresholds_from_header
from acsent.design import (CONSTANTS, cell_logic, evaluate, instance_order, library_corner, library_flavour,
                           mapped_netlist, read_netlist)
from acsent.errors import AcsentError, SimulationError
from acsent.measure import PICO
from acsent.netlist import simulation_copy
from acsent.parasitics import read_wire_model, spef_text, wire_parasitics
from acsent import path_decks
from acsent.path_decks import instance_lines, level_text, netlist_nodes
from acsent.paths import LIBRARIES, LOAD_FF, SLEW_PS, SPEF_DESIGNS
from acsent.simulate import osdi_path, template
from acsent.sta import run_sta, section
from acsent.tools import commit
from acsent.vcd import crossings, toggle_counts, vcd_text

CELL_PERCENT = 5.0
DESIGN_PERCENT = 10.0
CELL = "INVx1"
DESIGN = "adder4"
# the square wave on the cell's input, one rising and one falling edge a period, every net settled before each edge
PERIOD_PS = 4000.0
CYCLES = 2
VECTORS = 40
SEED = 1
# each vector of the design is held this long, and every net must have settled by its end
HOLD_PS = 500.0
# under truncation-error control; on the R library's adder4 a 2 ps cap moved the supply power by under 0.001 % and
# took 1.3 times the CPU
STEP_PS = 5.0
# the supply integrator of decks/power.sp
SUPPLY_FARADS = 1e-12
SUPPLY_OHMS = 1e9

NUMBER = r"-?\d+\.\d+e[-+]\d+"
GROUP_ROW = re.compile(rf"^(?P<group>\w+)\s+(?P<internal>{NUMBER})\s+(?P<switching>{NUMBER})\s+"
                       rf"(?P<leakage>{NUMBER})\s+(?P<total>{NUMBER})\s+(?:-?\d+\.\d+|-?nan)%$")
INSTANCE_ROW = re.compile(rf"^\s*(?P<internal>{NUMBER})\s+(?P<switching>{NUMBER})\s+(?P<leakage>{NUMBER})\s+"
                          rf"(?P<total>{NUMBER})\s+(?P<instance>\S+)$")
POWER_HEADER = re.compile(r"^(Group\s+Internal\s+Switching\s+Leakage\s+Total|\s*Internal\s+Switching\s+Leakage\s+Total"
                          r"|\s*Power\s+Power\s+Power\s+Power \(Watts\)|-+|(\s+(?:-?\d+\.\d+|-?nan)%){3})$")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")
ORIGIN = re.compile(r"^([a-z][a-z ]*?)\s+(\d+)$")


@dataclass
class Power:
    """OpenSTA's power in W."""
    internal: float
    switching: float
    leakage: float
    total: float


@dataclass
class PowerDeck:
    label: str
    text: str
    vdd: float
    # seconds each vector is held
    hold: float
    vectors: int
    # ngspice node of every net, read for the VCD
    nets: dict
    # value of every probed node at the end of each vector's hold, the first vector's at the first edge
    expected: list
    size: int

    @property
    def window(self):
        return measure.START, measure.START + self.vectors * self.hold


@dataclass
class Check:
    library: str
    # the Liberty files that OpenSTA reads
    libraries: list
    corner: str
    kind: str
    name: str
    label: str
    netlist: object
    slew_ps: float
    load_ff: float
    period_ps: float
    deck: PowerDeck = None
    spef: str = ""
    vcd: str = ""
    simulated: dict = None
    sta: Power = None
    annotated: int = None
    origins: dict = None
    toggles: int = None
    problems: list = field(default_factory=list)

    @property
    def bound(self):
        return CELL_PERCENT if self.kind == "cell" else DESIGN_PERCENT

    @property
    def pins(self):
        """Pins of the design that a VCD of every net annotates: its ports and every pin of every instance."""
        return (len(self.netlist.inputs) + len(self.netlist.outputs)
                + sum(len(instance.pins) for instance in self.netlist.instances))

    def error(self):
        """OpenSTA's total against ngspice's supply power in %, and whether it is within the bound."""
        return judge(self.sta.total, self.simulated["power"], self.bound)


def judge(reported, simulated, percent):
    share = float(100 * (reported - simulated) / simulated)
    return share, abs(share) <= percent


def power_libraries(library, kit, flavour, corner):
    """The Liberty files that OpenSTA reads for power: the library, or the kit's shipped files of its flavour."""
    return liberty.shipped_libraries(flavour, corner.process) if kit else [library]


def extreme_loads(loads):
    if not loads:
        raise AcsentError("an index with no load")
    return sorted({min(loads), max(loads)})


def index_point(cell, files, process, slew_ps):
    """The smallest and largest load of the cell's first delay table, whose index must hold the slew."""
    slews, loads = liberty.index_grid(liberty.shipped_cell(cell, process, files))
    if not any(abs(slew - slew_ps) < 1e-9 for slew in slews):
        raise AcsentError(f"{cell}: {slew_ps:g} ps is not an index slew of its tables in {files[0]} "
                          f"({', '.join(f'{slew:g}' for slew in slews)})")
    return extreme_loads(loads)


def cell_netlist(cell, folder):
    """A one-instance Verilog netlist of the cell, its pins the ports."""
    _, logic = cell_logic([cell])[cell]
    pins = [*logic.inputs, *logic.outputs]
    lines = [f"module cell ({', '.join(pins)});"]
    lines += [f"  input {pin};" for pin in logic.inputs] + [f"  output {pin};" for pin in logic.outputs]
    lines += [f"  {cell} u1 ({', '.join(f'.{pin}({pin})' for pin in pins)});", "endmodule", ""]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cell.v")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def square_wave(inputs, cycles):
    """Vectors of every input high and low in turn, from low, for whole cycles."""
    return [{port: step % 2 for port in inputs} for step in range(2 * cycles + 1)]


def random_vectors(inputs, count, seed):
    """The first vector and count more, every input 0 or 1 with equal odds, from numpy's generator with the seed."""
    bits = np.random.default_rng(seed).integers(0, 2, size=(count + 1, len(inputs)))
    return [dict(zip(inputs, (int(bit) for bit in row))) for row in bits]


def source_lines(node, vectors, hold, slew_ps, vdd, thresholds):
    """A PWL source on every input, each change of a vector a straight ramp that starts when its vector does."""
    lines = []
    for port in vectors[0]:
        corners = [(0.0, level_text(vectors[0][port], vdd))]
        for step in range(1, len(vectors)):
            if vectors[step][port] != vectors[step - 1][port]:
                ramp = measure.ramp_points(measure.START + (step - 1) * hold, slew_ps * PICO, vdd,
                                           bool(vectors[step][port]), thresholds)
                corners += [(moment, f"{value:g}") for moment, value in ramp]
        pairs = [f"{moment:.6e} {value}" for moment, value in corners]
        lines.append(f"v_{node[port]} {node[port]} 0 pwl(")
        lines += ["+ " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
        lines.append("+ )")
    return lines


def render_power_deck(label, netlist, cells, vectors, corner, thresholds, slew_ps, load_ff, hold, parasitics=None):
    """The whole netlist at transistor level, its inputs stepping through the vectors, each held for hold s."""
    functions = {cell: logic for cell, (_, logic) in cells.items()}
    order = instance_order(netlist, functions)
    node, far, subcircuit, wires = netlist_nodes(netlist, parasitics)
    states = [evaluate(order, functions, vector) for vector in vectors]
    for state in states:
        unknown = [net for net, value in state.items() if value not in (0, 1)]
        if unknown:
            raise AcsentError(f"{netlist.path}: {unknown[0]} is neither 0 nor 1 for a full input vector")

    instances, nodesets = instance_lines(netlist, cells, node, far, subcircuit, states[0], corner.vdd)
    expected = [{} for _ in states]
    nets = [net for net in states[0] if net not in CONSTANTS]
    for net in nets:
        for name in dict.fromkeys((node[net], far[net])):
            nodesets.append(f".nodeset v({name})={level_text(states[0][net], corner.vdd)}")
            for step, state in enumerate(states):
                expected[step][name] = state[net]

    text = template("power.sp").substitute(
        design=netlist.top, models=corner.models, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        netlists="\n".join(simulation_copy(cell_netlist) for cell_netlist, _ in cells.values()),
        sources="\n".join(source_lines(node, vectors, hold, slew_ps, corner.vdd, thresholds)),
        instances="\n".join(instances), wires="\n".join(wires) or "* none",
        loads="\n".join(f"c_load_{node[port]} {far[port]} 0 {load_ff:g}f" for port in netlist.outputs),
        nodesets="\n".join(nodesets))
    return PowerDeck(label, text, corner.vdd, hold, len(vectors) - 1, {net: node[net] for net in nets},
                     expected, len(netlist.instances))


def supply_charge(time, integrator, window):
    return measure.supply_charge(time, integrator, window, SUPPLY_FARADS, SUPPLY_FARADS * SUPPLY_OHMS)


def run_deck(session, deck):
    """Average VDD supply power over the window, and every net's starting value and changes within it."""
    session.load_osdi(osdi_path())
    session.load_circuit(deck.text)
    start, stop = deck.window
    probes = [f"v({name})" for name in deck.expected[0]]
    try:
        waves = session.transient(STEP_PS * PICO, stop, [*probes, "v(q_supply)"])
    finally:
        session.remove_circuit()
    time = waves["time"]
    for step, targets in enumerate(deck.expected):
        at = start + step * deck.hold
        wrong = [name for name, value in targets.items()
                 if not measure.settled(time, waves[f"v({name})"], at, deck.vdd * value, deck.vdd)]
        if wrong:
            raise SimulationError(f"{deck.label}: {', '.join(wrong[:3])} not settled at {at / PICO:.0f} ps, "
                                  f"the end of vector {step}")
    energy = deck.vdd * supply_charge(time, waves["v(q_supply)"], deck.window)
    if energy <= 0:
        raise SimulationError(f"{deck.label}: VDD delivered no energy over the window")
    changes = {net: crossings(time - start, waves[f"v({name})"], deck.vdd / 2, 0.0, stop - start)
               for net, name in deck.nets.items()}
    return {"power": energy / (stop - start), "energy": energy, "seconds": stop - start, "changes": changes,
            "timepoints": int(time.size)}


def run_power_deck(deck):
    return run_deck(pool.session(), deck)


def power_rows(lines, pattern, name, what):
    """The name and the internal, switching, leakage and total power of each row of a report_power table."""
    found = []
    for line in lines:
        if not line.strip() or POWER_HEADER.match(line):
            continue
        row = pattern.match(line)
        if not row:
            raise AcsentError(f"sta printed {what} line that is not read: '{line.strip()[:70]}'")
        found.append((row.group(name), Power(*(float(row.group(key))
                                                for key in ("internal", "switching", "leakage", "total")))))
    return found


def parse_power(lines):
    """Each group's internal, switching, leakage and total power from report_power's table."""
    found = {}
    for name, power in power_rows(lines, GROUP_ROW, "group", "a power"):
        if name not in GROUPS:
            raise AcsentError(f"sta printed the power of a group that is not read: {name}")
        if name in found:
            raise AcsentError(f"sta printed the power of {name} twice")
        found[name] = power
    if "Total" not in found:
        raise AcsentError("sta printed no Total row of power")
    return found


def parse_instance_power(lines):
    """Each instance's internal, switching, leakage and total power from report_power -instances."""
    found = dict(power_rows(lines, INSTANCE_ROW, "instance", "an instance power"))
    if not found:
        raise AcsentError("sta printed the power of no instance")
    return found


def parse_activity(lines):
    """OpenSTA's count of pins annotated from the VCD, and the pin count of each origin of activity."""
    annotated, origins = None, {}
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        count = ANNOTATED.match(stripped)
        origin = ORIGIN.match(stripped)
        if count and annotated is None:
            annotated = int(count.group(1))
        elif origin and annotated is not None and origin.group(1) not in origins:
            origins[origin.group(1)] = int(origin.group(2))
        else:
            raise AcsentError(f"sta printed an activity line that is not read: '{stripped[:70]}'")
    if annotated is None:
        raise AcsentError("sta printed no count of annotated pin activities")
    if "unannotated" not in origins:
        raise AcsentError("sta printed no count of unannotated pins")
    return annotated, origins


def annotation_problems(annotated, origins, pins):
    """Why the VCD did not give every pin of the design its activity, if it did not."""
    problems = []
    if annotated != pins:
        problems.append(f"OpenSTA annotated {annotated} pin activities where the VCD holds {pins} pins, so read_vcd "
                        f"-scope and the VCD's hierarchy disagree")
    if origins.get("unannotated", 0) > 0:
        problems.append(f"OpenSTA left {origins['unannotated']} pins without an activity from the VCD")
    return problems


def require_power(cells, libraries, process):
    """Every cell must carry internal_power on each output and leakage, or OpenSTA would count switching alone."""
    for cell in sorted(set(cells)):
        group = liberty.shipped_cell(cell, process, libraries).group
        outputs = [pin for pin in group.get_groups("pin") if liberty.text(pin.get("direction") or "") == "output"]
        bare = [liberty.text(pin.args[0]) for pin in outputs if not pin.get_groups("internal_power")]
        if not outputs or bare:
            raise AcsentError(f"{cell} in {libraries[0]} has no internal_power group on "
                              f"{', '.join(bare) or 'any output'}, so OpenSTA would count switching power alone")
        if not group.get_groups("leakage_power") and group.get("cell_leakage_power") is None:
            raise AcsentError(f"{cell} in {libraries[0]} has neither leakage_power nor cell_leakage_power")


def power_environment(check):
    environment = {"ACSENT_LIBS": " ".join(os.path.abspath(path) for path in check.libraries),
                   "ACSENT_NETLIST": os.path.abspath(check.netlist.path), "ACSENT_TOP": check.netlist.top,
                   "ACSENT_SLEW": f"{check.slew_ps:g}", "ACSENT_LOAD": f"{check.load_ff:g}",
                   "ACSENT_PERIOD": f"{check.period_ps:g}"}
    if check.spef:
        environment["ACSENT_SPEF"] = os.path.abspath(check.spef)
    if check.kind == "design":
        environment["ACSENT_VCD"] = os.path.abspath(check.vcd)
    return environment


def write_vcd(check):
    """The VCD of the run's nets in the design's hierarchy, with its toggle count."""
    simulated = check.simulated
    initial = {net: value for net, (value, _) in simulated["changes"].items()}
    changes = {net: found for net, (_, found) in simulated["changes"].items() if found}
    netlist = check.netlist
    text = vcd_text(netlist.top, [*netlist.inputs, *netlist.outputs],
                    [(instance.name, instance.pins) for instance in netlist.instances], initial, changes,
                    simulated["seconds"], comment=f"acsent design power, {check.label}")
    with open(check.vcd, "w") as handle:
        handle.write(text)
    return sum(toggle_counts(text).values())


def time_power(check, warnings=None):
    """OpenSTA's power of the check's netlist, with the stated activity or the VCD of its run."""
    if check.kind == "design":
        check.toggles = write_vcd(check)
    sections = run_sta("power.tcl", power_environment(check), warnings=warnings)
    if check.kind == "design":
        check.annotated, check.origins = parse_activity(section(sections, "activity"))
        check.problems += annotation_problems(check.annotated, check.origins, check.pins)
    total = parse_power(section(sections, "power"))["Total"]
    instances = parse_instance_power(section(sections, "instances"))
    if check.kind == "cell":
        if set(instances) != {"u1"}:
            raise AcsentError(f"sta reported the power of {', '.join(sorted(instances))}, not of the one instance u1")
        check.sta = instances["u1"]
    else:
        check.sta = total


def cell_checks(library, libraries, flavour, corner, thresholds, folder):
    """The cell at the slew and its smallest and its largest index load, its input a square wave."""
    cell = f"{CELL}_ASAP7_75t_{flavour}"
    loads = index_point(cell, libraries, corner.process, SLEW_PS)
    require_power([cell], libraries, corner.process)
    netlist = read_netlist(cell_netlist(cell, folder))
    cells = cell_logic(instance.cell for instance in netlist.instances)
    checks = []
    for load in loads:
        check = Check(library, libraries, corner.name, "cell", cell, f"{cell} at {load:g} fF", netlist, SLEW_PS,
                      load, PERIOD_PS)
        check.deck = render_power_deck(check.label, netlist, cells, square_wave(netlist.inputs, CYCLES), corner,
                                       thresholds, SLEW_PS, load, PERIOD_PS / 2 * PICO)
        checks.append(check)
    return checks


def design_check(library, libraries, corner, thresholds, build, folder, vectors, seed):
    """The mapped design with the timed paths' loads and wires, its inputs stepping through random vectors."""
    stem = os.path.splitext(os.path.basename(library))[0]
    netlist = read_netlist(mapped_netlist(library, stem, DESIGN, build))
    cells = cell_logic(instance.cell for instance in netlist.instances)
    require_power(cells, libraries, corner.process)
    os.makedirs(folder, exist_ok=True)
    check = Check(library, libraries, corner.name, "design", DESIGN, DESIGN, netlist, SLEW_PS, LOAD_FF, HOLD_PS,
                  vcd=os.path.join(folder, f"{netlist.top}.vcd"))
    parasitics = None
    if DESIGN in SPEF_DESIGNS:
        functions = {name: logic for name, (_, logic) in cells.items()}
        wire = read_wire_model()
        parasitics = wire_parasitics(netlist, functions, wire)
        check.spef = os.path.join(folder, f"{netlist.top}.spef")
        check.label = f"{DESIGN} with SPEF"
        with open(check.spef, "w") as handle:
            handle.write(spef_text(netlist, parasitics, wire))
    check.deck = render_power_deck(f"{stem} {check.label}", netlist, cells,
                                   random_vectors(netlist.inputs, vectors, seed), corner, thresholds, SLEW_PS,
                                   LOAD_FF, HOLD_PS * PICO, parasitics)
    return check


def prepare(library, build, kit, vectors, seed, kinds=("cell", "design")):
    """The cell checks and the design check of a library, with their decks, and what kept any from being made."""
    flavour = library_flavour(library)
    corner = library_corner(library)
    libraries = power_libraries(library, kit, flavour, corner)
    thresholds = thresholds_from_header(liberty.shipped_header(None, paths=libraries[:1]))
    stem = os.path.splitext(os.path.basename(library))[0]
    root = os.path.join(build, "power", *(["kit"] if kit else []), stem)
    checks, problems = [], []
    if "cell" in kinds:
        try:
            checks += cell_checks(library, libraries, flavour, corner, thresholds, os.path.join(root, CELL))
        except AcsentError as error:
            problems.append(f"{library} {CELL}: {error}")
    if "design" in kinds:
        try:
            checks.append(design_check(library, libraries, corner, thresholds, build, os.path.join(root, DESIGN),
                                       vectors, seed))
        except AcsentError as error:
            problems.append(f"{library} {DESIGN}: {error}")
    return checks, problems


def microwatts(value):
    return f"{value * 1e6:.5g}"


def failures(checks):
    found = []
    for check in checks:
        name = f"{os.path.basename(check.library)} {check.label}"
        found += [f"FAIL {name}: {problem}" for problem in check.problems]
        if check.problems:
            continue
        if check.simulated is None or check.sta is None:
            found.append(f"FAIL {name}: not simulated and timed")
            continue
        share, within = check.error()
        if not within:
            found.append(f"FAIL {name}: OpenSTA {microwatts(check.sta.total)} uW against ngspice "
                         f"{microwatts(check.simulated['power'])} uW, {share:+.2f} %, bound {check.bound:g} %")
    return found


def report(checks, command, wall, kit=False, vectors=VECTORS, seed=SEED, warnings=(), problems=()):
    at = " and ".join(dict.fromkeys(check.corner.upper() for check in checks)) or "TT"
    title = f"Design power at {at}" + (" with the kit's Liberty" if kit else "")
    lines = [f"# {title}", "", f"Made by `{command}` at commit {commit()}.", ""]
    lines += [f"{CELL} of each library's flavour carries its smallest and its largest index load, and its input is a "
              f"square wave of {PERIOD_PS:g} ps period with {SLEW_PS:g} ps edges. OpenSTA's `report_power` of the "
              f"instance at that activity (two transitions a period of a virtual clock, duty 0.5) is compared with "
              f"ngspice's average VDD supply power over {CYCLES} whole cycles, within {CELL_PERCENT:g} %. The mapped "
              f"{DESIGN} runs in ngspice through {vectors} random input vectors after the first (seed {seed}), each "
              f"held {HOLD_PS:g} ps with {SLEW_PS:g} ps edges and {LOAD_FF:g} fF on every output. OpenSTA reads "
              f"the activity of every pin from the run's VCD, and its total is compared with the run's average VDD "
              f"supply power, within {DESIGN_PERCENT:g} %.", ""]
    if kit:
        lines += ["OpenSTA's power comes from the kit's shipped Liberty of each library's flavour, and the netlists "
                  "and runs are those of the library named.", ""]
    cells = [check for check in checks if check.kind == "cell"]
    designs = [check for check in checks if check.kind == "design"]
    if cells:
        lines += ["| library | cell | slew (ps) | load (fF) | period (ps) | internal (uW) | switching (uW) | "
                  "leakage (uW) | OpenSTA (uW) | ngspice (uW) | error (%) |", "|---" * 11 + "|"]
        for check in cells:
            lines.append(f"| {os.path.basename(check.library)} | {check.name} | {check.slew_ps:g} | "
                         f"{check.load_ff:g} | {check.period_ps:g} | " + measured(check))
        lines.append("")
    if designs:
        lines += ["| library | design | pins annotated | toggles | internal (uW) | switching (uW) | leakage (uW) | "
                  "OpenSTA (uW) | ngspice (uW) | error (%) |", "|---" * 10 + "|"]
        for check in designs:
            annotated = f"{check.annotated} of {check.pins}" if check.annotated is not None else ""
            toggles = "" if check.toggles is None else str(check.toggles)
            lines.append(f"| {os.path.basename(check.library)} | {check.label} | {annotated} | {toggles} | "
                         + measured(check))
        lines.append("")
    if kit:
        counted = {}
        for warning in warnings:
            counted[warning] = counted.get(warning, 0) + 1
        lines.append(f"OpenSTA printed {len(warnings)} warnings" + (":" if counted else "."))
        lines += [f"- {warning}" + (f" ({count} times)" if count > 1 else "") for warning, count in counted.items()]
        lines.append("")
    timepoints = sum(check.simulated["timepoints"] for check in checks if check.simulated)
    runs = sum(1 for check in checks if check.deck is not None)
    lines += [f"{runs} ngspice runs, {timepoints} timepoints, wall time {wall:.0f} s.", ""]
    found = [f"FAIL {problem}" for problem in problems] + failures(checks)
    if not checks and not problems:
        found.append("FAIL: no library")
    lines += found
    if not found:
        lines.append(f"PASS: every cell within {CELL_PERCENT:g} % and every design within {DESIGN_PERCENT:g} % of "
                     f"ngspice's supply power, every pin of each design annotated from its VCD")
    return "\n".join(lines), not found


def measured(check):
    if check.sta is None or check.simulated is None:
        return "| | | | | |"
    share, _ = check.error()
    return (f"{microwatts(check.sta.internal)} | {microwatts(check.sta.switching)} | {microwatts(check.sta.leakage)} "
            f"| {microwatts(check.sta.total)} | {microwatts(check.simulated['power'])} | {share:+.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.design_power",
                                     description="one cell and a mapped design in OpenSTA report_power against "
                                                 "ngspice's supply power")
    parser.add_argument("libraries", nargs="*", metavar="LIB", default=list(LIBRARIES))
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=pool.worker_count, default=pool.usable_cores())
    parser.add_argument("--vectors", type=int, default=VECTORS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--kit", action="store_true",
                        help="power from the kit's shipped Liberty of each library's flavour, warnings listed")
    parser.add_argument("--report", metavar="FILE", help="write the report to FILE as well")
    parser.add_argument("--checks", nargs="+", choices=("cell", "design"), default=["cell", "design"],
                        help="the one-cell checks, the design check, or both")
    args = parser.parse_args(argv)
    command = " ".join(["python -m acsent.design_power", *(sys.argv[1:] if argv is None else argv)]).strip()
    started = time.time()
    if args.vectors < 1:
        parser.error("--vectors must be at least 1")

    # decks of every library
    checks, problems = [], []
    for library in args.libraries:
        try:
            found, missed = prepare(library, args.build, args.kit, args.vectors, args.seed, args.checks)
        except AcsentError as error:
            found, missed = [], [str(error)]
        checks += found
        problems += missed

    # ngspice runs
    path_decks.simulate_checks([check for check in checks if check.deck is not None], args.workers,
                               os.path.join(args.build, "runs"), runner=run_power_deck, label="power runs")

    # OpenSTA with the stated activity, or with the VCD of each run
    warnings = [] if args.kit else None
    for check in checks:
        if check.simulated is None:
            continue
        try:
            time_power(check, warnings)
        except AcsentError as error:
            check.problems.append(str(error))
    text, passed = report(checks, command, time.time() - started, args.kit, args.vectors, args.seed,
                          warnings or (), problems)
    if args.report:
        folder = os.path.dirname(args.report)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(args.report, "w") as handle:
            handle.write(text + "\n")
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
