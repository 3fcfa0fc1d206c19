import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field

from acsent import mapping, pool
from acsent.design import (capture, evaluate, fan_in, instance_order, library_cells, library_corner, library_flavour,
                           loading_inputs, read_netlist, registered_netlist, sensitising_state, steady_state)
from acsent.errors import AcsentError
from acsent.liberty import read_library
from acsent.measure import PICO
from acsent.path_decks import STEP_PS, render_registered_deck, run_registered_path_deck, simulate_checks
from acsent.paths import LOAD_FF, PATH_PERCENT, SLEW_PS, Check, short_cell, spoken, state_text
from acsent.sta import (TimedPath, parse_register_paths, parse_startpoints, run_sta, section,
                        unconstrained_endpoints, worst_paths)
from acsent.tools import commit

PERIOD_PS = 500.0
PATH_COUNT = 1
REPORTED_PATHS = 20
LIBRARIES = tuple(os.path.join("build", "lib", name) for name in ("acsent_R_tt.lib", "acsent_sequential_R_tt.lib"))
STORAGE = re.compile(r"^\s*(ff|latch)\s*\(", re.M)


@dataclass
class RegisterCheck(Check):
    # required time of the setup check under case analysis, by launch edge
    required: dict = field(default_factory=dict)

    def rows(self):
        return [(*row, *self.required[row[0]]) for row in super().rows()]


@dataclass
class Outcome:
    library: str
    sequential: str
    mapped: mapping.Outcome = None
    netlist: str = ""
    clock: str = ""
    scan: tuple = None
    unconstrained: list = field(default_factory=list)
    # the register pin or port that drives each net of a sensitising state, for the report
    drivers: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def label(self):
        return f"{os.path.basename(self.library)} with {os.path.basename(self.sequential)}"


def pairs(libraries):
    """Each library of logic cells with the library of registers of its flavour and corner."""
    logic, storage = {}, {}
    for path in libraries:
        if not os.path.exists(path):
            raise AcsentError(f"{path}: Liberty not found")
        with open(path) as handle:
            kind = storage if STORAGE.search(handle.read()) else logic
        key = (library_flavour(path), library_corner(path).name)
        if key in kind:
            raise AcsentError(f"{kind[key]} and {path} are both for {key[0]} at {key[1]}")
        kind[key] = path
    unpaired = sorted(set(logic) ^ set(storage))
    if unpaired or not logic:
        raise AcsentError("every library of logic cells needs one of registers of its flavour and corner; "
                          + (f"{unpaired[0][0]} at {unpaired[0][1]} has one only" if unpaired else "none given"))
    return [(logic[key], storage[key]) for key in sorted(logic)]


def clock_slew_range(path, cells):
    """Lowest and highest clock slew, in ps, of the clock-to-output tables of the given cells; a scalar table
    holds at every slew."""
    library = read_library(path)
    tables = [table for cell in cells for timing in library.cells[cell].timing
              if timing.timing_type in ("rising_edge", "falling_edge") for table in timing.tables.values()]
    if not tables:
        raise AcsentError(f"{path}: {', '.join(sorted(cells))} has no clock-to-output table")
    slews = [float(value) * library.picoseconds for table in tables if table[0] is not None for value in table[0]]
    return (min(slews), max(slews)) if slews else (0.0, float("inf"))


def net_of(netlist, pin):
    name, _, port = pin.rpartition("/")
    return netlist.instance(name).pins[port]


def drivers(netlist, registers):
    """The register output or input port that drives each net a sensitising state can hold, as (pin, is a port)."""
    found = {port: (port, True) for port in netlist.inputs}
    for register in registers:
        found.update({net: (f"{register.instance.name}/{pin}", False) for pin, net in register.outputs().items()})
    return found


def case_object(driver):
    name, port = driver
    return f"[get_{'ports' if port else 'pins'} {{{name}}}]"


def cases_tcl(checks, driving):
    """Each path timed in any state, then with the inputs of its fan-in held at its sensitising state."""
    lines = []
    for check in checks:
        path = check.path
        route = " ".join(f"-through [get_pins {{{pin}}}]" for pin in path.through())
        route += f" -to [get_pins {{{path.output}}}] -path_delay max -fields {{input_pins}} -digits 3"
        lines.append(f"# path {check.number}, {path.label}")
        for case in ("any", "held"):
            if case == "held":
                lines += [f"set_case_analysis {value} {case_object(driving[net])}"
                          for net, value in check.state.items()]
            for edge in ("rise", "fall"):
                lines += [f'puts "acsent path {check.number} {edge}{" any" if case == "any" else ""}"',
                          f"report_checks -from [get_pins {{{path.clock_pin}}}] -{edge}_through "
                          f"[get_pins {{{path.launch}}}] {route}"]
        lines += [f"unset_case_analysis {case_object(driving[net])}" for net in check.state]
        lines.append("")
    return "\n".join(lines)


def time_sensitised(checks, sections, functions, nets):
    """Arrivals and required times of each check under case analysis, the edge at the data pin held against the
    cell logic of its fan-in; nets holds each check's launching net, data net and the order of its fan-in."""
    for check in checks:
        launch, output, order = nets[check.number]
        try:
            rises = bool(evaluate(order, functions, {**check.state, launch: 1})[output])
            for edge in ("rise", "fall"):
                found = parse_register_paths(section(sections, f"path {check.number} {edge}"))
                anyway = parse_register_paths(section(sections, f"path {check.number} {edge} any"))
                if len(found) != 1 or len(anyway) != 1:
                    raise AcsentError(f"sta reported {len(found)} and {len(anyway)} paths where one was asked for")
                timed = found[0]
                if timed.through() != check.path.through() or timed.launch_edge != edge:
                    raise AcsentError(f"OpenSTA timed another path under case analysis for the {edge} launch edge")
                expected = "rise" if rises == (edge == "rise") else "fall"
                if timed.output_edge != expected:
                    raise AcsentError(f"OpenSTA gives the {edge} launch edge a {timed.output_edge} edge at "
                                      f"{check.path.output}, the cell logic a {expected} edge")
                check.timed[edge] = (timed.arrival, timed.output_edge)
                check.any_state[edge] = anyway[0].arrival
                check.required[edge] = (timed.required, timed.slack)
        except AcsentError as error:
            check.problems.append(str(error))


def plan_deck(check, netlist, cells, registers, logic, order, functions, launch, output, clock, corner, thresholds,
              wait):
    """The deck of one checked path: input values that load the registers of its fan-in with the sensitising
    state and the launching register low, then high, with every net's value at each check of the run."""
    outputs = {net for register in registers for net in register.outputs().values()}
    held = {net: value for net, value in check.state.items() if net not in outputs}
    wanted = {net: value for net, value in check.state.items() if net in outputs}
    first = loading_inputs(registers, logic, order, functions, {**wanted, launch: 0}, held)
    second = loading_inputs(registers, logic, order, functions, {**wanted, launch: 1}, held)
    stored = steady_state(registers, logic, order, functions, first)
    launched = capture(registers, order, functions, second, stored)
    returned = capture(registers, order, functions, first, launched)
    values = lambda inputs, registered: evaluate(order, functions, {**inputs, **registered})
    expected = {"loaded": values(first, stored), "first": values(second, stored),
                "second": values(first, launched), "end": values(first, returned)}
    if expected["end"][output] == expected["second"][output]:
        raise AcsentError(f"{output} does not move at the second launching edge")
    active = registers[0].storage.active
    start = {**expected["loaded"], clock: 1 - active}
    held_values = {register.instance.name: register.internal(start[register.data]) for register in registers}
    inputs = {port: (first[port], second[port]) for port in first}
    return render_registered_deck(f"{netlist.top} {check.path.label}", netlist, cells, held_values, start, inputs,
                                  clock, active, expected, output, True, corner, thresholds, SLEW_PS, LOAD_FF, wait)


def prepare(library, sequential, build, corner, thresholds, period, count):
    """Mapping and proof, then the timing of the mapped design."""
    outcome = Outcome(library, sequential)
    stem = os.path.splitext(os.path.basename(library))[0]
    folder = os.path.join(build, "registered", stem)
    outcome.mapped, = mapping.map_registered(library, sequential, os.path.join(folder, "mapping"))
    if not outcome.mapped.passed:
        return outcome
    name = outcome.mapped.design
    outcome.netlist = os.path.join(folder, "mapping", name, f"{name}.v")
    try:
        time_design(outcome, folder, corner, thresholds, period, count)
    except AcsentError as error:
        outcome.problems.append(str(error))
    return outcome


def time_design(outcome, folder, corner, thresholds, period, count):
    """The startpoint scan, the worst register-to-register paths of the mapped design, and a deck for each."""
    library, sequential = outcome.library, outcome.sequential
    netlist = read_netlist(outcome.netlist)
    registers, logic, cells, outcome.clock = registered_netlist(netlist, set(library_cells(sequential)))
    functions = {cell: function for cell, (_, function) in cells.items()}
    order = instance_order(logic, functions)
    lowest, highest = clock_slew_range(sequential, {register.instance.cell for register in registers})
    if not lowest <= SLEW_PS <= highest:
        raise AcsentError(f"a clock slew of {SLEW_PS:g} ps is outside the {lowest:g} ps to {highest:g} ps of the "
                          f"clock-to-output tables of {sequential}")
    outcome.drivers = drivers(netlist, registers)
    cells.update({register.instance.cell: (register.netlist, register.storage) for register in registers})
    environment = {"ACSENT_LIB": f"{os.path.abspath(library)} {os.path.abspath(sequential)}",
                   "ACSENT_NETLIST": os.path.abspath(outcome.netlist), "ACSENT_TOP": netlist.top,
                   "ACSENT_SLEW": f"{SLEW_PS:g}", "ACSENT_LOAD": f"{LOAD_FF:g}", "ACSENT_CLOCK": outcome.clock,
                   "ACSENT_PERIOD": f"{period:g}", "ACSENT_PATHS": str(REPORTED_PATHS)}

    # startpoints and worst paths
    sections = run_sta("registered.tcl", environment)
    scan = section(sections, "startpoints")
    outcome.scan, outcome.unconstrained = parse_startpoints(scan), unconstrained_endpoints(scan)
    if outcome.scan[1] or outcome.unconstrained:
        return
    paths = worst_paths(parse_register_paths(section(sections, "registers")), count, REPORTED_PATHS)

    # sensitising states over the fan-in of each capturing data pin
    nets = {}
    for number, path in enumerate(paths, 1):
        check = RegisterCheck(number, path, ", ".join(f"{short_cell(netlist.instance(name).cell)} {entry}"
                                                      for name, entry, _ in path.stages))
        launch, output = net_of(netlist, path.launch), net_of(netlist, path.output)
        try:
            cone = fan_in(logic, functions, output)
            cone_order = instance_order(cone, functions)
            timed = TimedPath(launch, output, path.stages, path.arrival, path.launch_edge, path.output_edge)
            check.state = sensitising_state(cone, functions, timed, cone_order)
            nets[number] = (launch, output, cone_order)
        except AcsentError as error:
            check.problems.append(str(error))
        outcome.checks.append(check)

    # case analysis and decks
    sensitised = [check for check in outcome.checks if check.state is not None]
    if not sensitised:
        return
    cases = os.path.join(folder, "cases.tcl")
    with open(cases, "w") as handle:
        handle.write(cases_tcl(sensitised, outcome.drivers))
    sections = run_sta("sensitised.tcl", {**environment, "ACSENT_CASES": os.path.abspath(cases)})
    time_sensitised(sensitised, sections, functions, nets)
    # every net must settle within half a period of the deck's clock, so it follows the slowest path reported
    wait = (1.5 * paths[0].arrival + 50) * PICO
    for check in sensitised:
        if check.problems:
            continue
        launch, output, _ = nets[check.number]
        try:
            check.deck = plan_deck(check, netlist, cells, registers, logic, order, functions, launch, output,
                                   outcome.clock, corner, thresholds, wait)
        except AcsentError as error:
            check.problems.append(str(error))


def side_text(outcome, check):
    if not check.state:
        return state_text(check.state)
    return state_text({outcome.drivers.get(net, (net, True))[0]: value for net, value in check.state.items()})


def scan_failures(outcome):
    """A startpoint at a cell pin other than a clocked register output, or an unconstrained endpoint, fails."""
    name = outcome.label
    if outcome.scan is None:
        return [f"FAIL {name}: no startpoint scan"]
    ends = {}
    for endpoint, pin in outcome.scan[1]:
        ends.setdefault(pin, []).append(endpoint)
    found = [f"FAIL {name}: paths to {spoken(endpoints)} start at the cell pin {pin}, which is neither a port nor "
             "a register output that a clock launches" for pin, endpoints in ends.items()]
    return found + [f"FAIL {name}: the endpoint {endpoint} is unconstrained, as no clocked path reaches it"
                    for endpoint in outcome.unconstrained]


def failures(outcome):
    name = outcome.label
    found = [f"FAIL {name}: {problem}" for problem in outcome.problems]
    if outcome.mapped is not None and not outcome.mapped.passed:
        found += [f"FAIL {name} {outcome.mapped.design}: {problem}" for problem in outcome.mapped.problems
                  or [f"the proof of the mapped netlist against its RTL gave {outcome.mapped.proof}"]]
    if outcome.mapped is not None and outcome.mapped.passed and not outcome.problems:
        found += scan_failures(outcome)
        if outcome.scan and not outcome.scan[1] and not outcome.unconstrained and not outcome.checks:
            found.append(f"FAIL {name}: no register-to-register path")
    for check in outcome.checks:
        label = f"FAIL {name} path {check.number} ({check.path.label})"
        found += [f"{label}: {problem}" for problem in check.problems]
        if not check.problems and not check.rows():
            found.append(f"{label}: not simulated")
        for edge, _, _, _, _, share, within, _, _ in check.rows():
            if not within:
                found.append(f"{label}, {edge} launch edge: {share:+.2f} % against ngspice, bound {PATH_PERCENT:g} %")
    return found


def report(outcomes, command, wall, simulations, period, corners=("tt",)):
    designs = ", ".join(f"{name} ({' and '.join(f'yosys/{source}' for source in sources)})"
                        for name, sources in mapping.REGISTERED)
    at = " and ".join(dict.fromkeys(corner.upper() for corner in corners))
    lines = [f"# Register-to-register paths at {at}", "", f"Made by `{command}` at commit {commit()}.", "",
             f"The registered design {designs} is mapped by Yosys, its flip-flops by `dfflibmap` onto the library of "
             "registers and its logic by `abc` onto the library of logic cells, and proved equal to its RTL by "
             f"induction over clock cycles. OpenSTA times it with a propagated clock of {period:g} ps, "
             f"{SLEW_PS:g} ps slew on the clock and on every input, no external delay and {LOAD_FF:g} fF on every "
             "output. The worst register-to-register path, for both edges of the launching register's output, is "
             "timed again with `set_case_analysis` on the register outputs of its fan-in and simulated as the whole "
             "netlist in ngspice, flip-flops included, under truncation-error control (trtol=0.2) with a "
             f"{STEP_PS:g} ps step cap. The flip-flops start from `.ic` values at the state that the held inputs "
             "load, and a first clock edge loads them again. The arrival runs from the clock's 50 % crossing at the "
             "launching flip-flop's clock pin to the 50 % crossing at the capturing flip-flop's data pin, and the "
             "required time is that of the capturing flip-flop's setup check.", ""]
    for outcome in outcomes:
        lines += [f"## {outcome.label}", ""]
        mapped = outcome.mapped
        if mapped is not None and mapped.cells is not None:
            used = ", ".join(f"{number} {short_cell(cell)}" for cell, number in sorted(mapped.cells.items()))
            lines += [f"{mapped.design}: {used} ({sum(mapped.cells.values())} instances), proof {mapped.proof}.", ""]
        if outcome.scan is not None:
            count, starts = outcome.scan
            pins = sorted({pin for _, pin in starts})
            text = (f"paths start at the cell pins {spoken(pins)}" if pins
                    else "every one a port or a register output that the clock launches")
            if outcome.unconstrained:
                text += f", and {spoken(outcome.unconstrained)} unconstrained"
            lines += [f"Startpoints scanned at every endpoint ({count}): {text}.", ""]
        if outcome.checks:
            lines += ["| path | launch | edge | data pin | cells along it | side inputs | OpenSTA, any state (ps) | "
                      "OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) | required (ps) | slack (ps) |",
                      "|---" * 13 + "|"]
        for check in outcome.checks:
            path = check.path
            for edge, output_edge, timed, simulated, error, share, _, required, slack in check.rows():
                lines.append(f"| {check.number} | {path.launch} | {edge} | {path.output} {output_edge} | "
                             f"{check.cells} | {side_text(outcome, check)} | {check.any_state[edge]:.3f} | "
                             f"{timed:.3f} | {simulated:.3f} | {error:+.3f} | {share:+.2f} | {required:.3f} | "
                             f"{slack:.3f} |")
            if not check.rows():
                lines.append(f"| {check.number} | {path.launch} | | {path.output} | {check.cells} | "
                             f"{side_text(outcome, check)} | | | | | | | |")
        if outcome.checks:
            lines.append("")
    rows = [(abs(row[5]), outcome.label, check.number, row[0]) for outcome in outcomes for check in outcome.checks
            for row in check.rows()]
    if rows:
        largest = max(rows)
        lines += [f"Largest error {largest[0]:.2f} % ({largest[1]} path {largest[2]}, {largest[3]} launch edge).", ""]
    timepoints = sum(check.simulated["timepoints"] for o in outcomes for check in o.checks if check.simulated)
    lines += [f"{simulations} ngspice runs, {timepoints} timepoints, wall time {wall:.0f} s.", ""]
    found = [line for outcome in outcomes for line in failures(outcome)]
    if not outcomes:
        found.append("FAIL: no library")
    lines += found
    if not found:
        lines.append(f"PASS: every design mapped and proved equal, every startpoint a port or a clocked register "
                     f"output, every endpoint constrained, and every register-to-register path and launch edge "
                     f"within {PATH_PERCENT:g} % of ngspice")
    return "\n".join(lines), not found


def main(argv=None):
    from acsent.characterise import corner_thresholds
    parser = argparse.ArgumentParser(prog="python -m acsent.registered", description="a registered design mapped "
                                     "onto a library of logic cells and one of registers, proved, and its worst "
                                     "register-to-register paths in OpenSTA against ngspice")
    parser.add_argument("libraries", nargs="*", metavar="LIB", default=list(LIBRARIES))
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=pool.worker_count, default=pool.usable_cores())
    parser.add_argument("--period", type=float, default=PERIOD_PS, help="clock period in ps")
    parser.add_argument("--paths", type=int, default=PATH_COUNT, help="worst paths simulated")
    args = parser.parse_args(argv)
    command = " ".join(["python -m acsent.registered", *(sys.argv[1:] if argv is None else argv)]).strip()
    started = time.time()
    outcomes, corners = [], []
    try:
        chosen = pairs(args.libraries)
    except AcsentError as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    for library, sequential in chosen:
        try:
            corner = library_corner(library)
            corners.append(corner.name)
            thresholds = corner_thresholds(library_flavour(library), corner)
            outcomes.append(prepare(library, sequential, args.build, corner, thresholds, args.period, args.paths))
        except AcsentError as error:
            outcomes.append(Outcome(library, sequential, problems=[str(error)]))
    checks = [check for outcome in outcomes for check in outcome.checks if check.deck is not None]
    simulate_checks(checks, args.workers, os.path.join(args.build, "runs"), runner=run_registered_path_deck,
                    label="register paths simulated")
    text, passed = report(outcomes, command, time.time() - started, len(checks), args.period, corners or ("tt",))
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
