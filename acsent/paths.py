import argparse
import os
import sys
import time
from dataclasses import dataclass, field

from acsent import pool
from acsent.design import (cell_logic, evaluate, flavoured_netlist, instance_order, library_cells, library_corner,
                           library_flavour, mapped_netlist, port_timed_cells, read_netlist, sensitising_state)
from acsent.errors import AcsentError
from acsent.measure import PICO
from acsent.netlist import KIT_SUFFIX
from acsent.parasitics import read_wire_model, spef_text, wire_parasitics
from acsent.path_decks import STEP_PS, PathDeck, render_path_deck, simulate_checks
from acsent.pending import not_present, present_key, read_rows
from acsent.sta import (PATH_COUNT, REPORTED_PATHS, STA, TimedPath, cases_tcl, parse_arrivals, parse_one_path,
                        parse_paths, parse_startpoints, run_sta, sdf_change, section, unconstrained_endpoints,
                        worst_paths)
from acsent.tools import commit

PATH_PERCENT = 10.0
# the bound of the class of paths past the gate's fanouts and ramps (doc/manual.rst, "Timed paths")
CLASS_PERCENT = 20.0
SDF_PICOSECONDS = 0.01
SLEW_PS = 20.0
LOAD_FF = 2.88
CHAIN_LOAD_FF = 20.0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHAIN = os.path.join(STA, "chain.v")
CARRY_CHAIN = os.path.join(ROOT, "tests", "cases", "fax1_chain.v")
# chains of eight stages (scripts/fanout_chains.py) whose every net between stages carries the stated receivers, the
# next stage and INVx1 inputs, and whose output one INVx1 input, each with the input ramps it is timed from
FANOUT_CHAINS = {"inverters_fanout4": (10.0, 150.0), "nands_fanout4": (10.0, 150.0), "mixed_fanout4": (10.0, 150.0)}
# the class past the gate, which no pin capacitance times within PATH_PERCENT together with the gate's designs,
# timed with --class and judged against CLASS_PERCENT: one receiver a net from slow ramps, four from 320 ps, and
# eight to sixty-four from every ramp, to about NAND2xp5's and INVx1's max_capacitance (doc/manual.rst, "Timed paths")
CLASS_CHAINS = {"inverters_fanout1": (150.0, 320.0), "nands_fanout1": (150.0, 320.0),
                **{name: (320.0,) for name in FANOUT_CHAINS},
                **{f"{kind}_fanout{receivers}": (10.0, 150.0, 320.0)
                   for receivers in (8, 16, 32) for kind in ("inverters", "nands")},
                "nands_fanout40": (10.0, 150.0, 320.0), "inverters_fanout64": (10.0, 150.0, 320.0)}
LIBRARIES = tuple(os.path.join("build", "lib", f"acsent_{flavour}_tt.lib") for flavour in ("R", "L", "SL"))
PENDING = os.path.join("signoff", "pending")
# hand netlists, with their cells renamed to each library's flavour, the load on their outputs and their input slews
HAND = {"chain": (CHAIN, CHAIN_LOAD_FF, (SLEW_PS,)), "fax1_chain": (CARRY_CHAIN, LOAD_FF, (SLEW_PS,)),
        **{name: (os.path.join(STA, f"{name}.v"), 0.0, FANOUT_CHAINS.get(name, ()))
           for name in {**FANOUT_CHAINS, **CLASS_CHAINS}}}
MAPPED = ("adder4", "control")
# the designs of the gate, and every design that --designs takes
DESIGNS = (*(name for name, (_, _, slews) in HAND.items() if slews), *MAPPED)
CHOICES = (*HAND, *MAPPED)
SPEF_DESIGNS = ("fax1_chain", "adder4")
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


def judge(timed, simulated, percent):
    """Error of OpenSTA against ngspice in ps and %, and whether it is within the bound."""
    error = timed - simulated
    share = 100 * error / simulated
    return error, share, abs(share) <= percent


@dataclass
class Design:
    library: str
    stem: str
    name: str
    netlist: str
    load_ff: float
    slew_ps: float = SLEW_PS
    spef: bool = False
    untimed: str = ""
    problems: list = field(default_factory=list)
    bound: float = PATH_PERCENT

    @property
    def label(self):
        ramp = "" if self.slew_ps == SLEW_PS else f" from {self.slew_ps:g} ps"
        return f"{self.stem} {self.name}{ramp}" + (" with SPEF" if self.spef else "")

    def folder(self, build):
        ramp = "" if self.slew_ps == SLEW_PS else f"-{self.slew_ps:g}ps"
        return os.path.join(build, "paths", self.stem, self.name + ramp + ("-spef" if self.spef else ""))


@dataclass
class Check:
    number: int
    path: TimedPath
    cells: str = ""
    state: dict = None
    timed: dict = field(default_factory=dict)
    any_state: dict = field(default_factory=dict)
    deck: PathDeck = None
    simulated: dict = None
    problems: list = field(default_factory=list)
    bound: float = PATH_PERCENT

    def rows(self):
        """(launch edge, output edge, OpenSTA, ngspice, error ps, error %, within) for each simulated edge."""
        if not self.simulated:
            return []
        return [(edge, self.timed[edge][1], self.timed[edge][0], self.simulated["delays"][edge],
                 *judge(self.timed[edge][0], self.simulated["delays"][edge], self.bound)) for edge in ("rise", "fall")]


@dataclass
class Outcome:
    design: Design
    checks: list = field(default_factory=list)
    sdf: tuple = None
    spef: str = ""
    problems: list = field(default_factory=list)
    untimed: str = ""
    # warnings OpenSTA printed, kept only in a scratch study
    warnings: list = None
    # (endpoints scanned, [(endpoint, cell pin)]) from parse_startpoints
    scan: tuple = None
    # endpoints of a clocked design that no constrained path reaches
    unconstrained: list = field(default_factory=list)
    # what sensitised.tcl ran with, and the design's instance order and cell functions, to time it again
    environment: dict = None
    order: list = None
    functions: dict = None


def absent_cells(netlist, cells, rows, corner="tt", pending=PENDING):
    """Why a netlist is not timed on a library that lacks some of its cells, or "" when the library holds them all.

    Each absent cell needs its row acsent:liberty:CELL/CORNER/present in the pending list, or the check fails.
    """
    absent = sorted({instance.cell for instance in read_netlist(netlist).instances} - set(cells))
    if not absent:
        return ""
    keys = {cell: present_key(cell, corner) for cell in absent}
    unlisted = [keys[cell] for cell in absent if cell not in not_present(rows, corner)]
    if unlisted:
        raise AcsentError(f"the library holds no {', '.join(absent)}, and {pending} has no row "
                          f"{', '.join(unlisted)}, so the design cannot be timed")
    reasons = dict(rows)
    return "; ".join(f"the library holds no {cell}, which {pending} lists ({key}: {reasons[key]})"
                     for cell, key in keys.items())


def library_designs(library, build, rows=(), names=DESIGNS, corner="tt", pending=PENDING, past_gate=False):
    """The designs timed on a library, at the gate's input ramps or, with past_gate, at those of CLASS_CHAINS and
    bound CLASS_PERCENT. A hand netlist with cells the library lacks is one design, not timed."""
    stem = os.path.splitext(os.path.basename(library))[0]
    flavour = library_flavour(library)
    cells = library_cells(library)
    designs = []
    bound = CLASS_PERCENT if past_gate else PATH_PERCENT
    for name in names:
        if past_gate and name not in CLASS_CHAINS:
            raise AcsentError(f"{name} is no design of the class past the gate, which holds {', '.join(CLASS_CHAINS)}")
        if not past_gate and name in HAND and not HAND[name][2]:
            raise AcsentError(f"{name} is timed only with --class, at the ramps of the class past the gate")
        if name in HAND:
            source, load, slews = HAND[name]
            slews = CLASS_CHAINS[name] if past_gate else slews
            netlist = flavoured_netlist(source, flavour, os.path.join(build, "paths", stem, name))
        else:
            (netlist, load), slews = (mapped_netlist(library, stem, name, build), LOAD_FF), (SLEW_PS,)
        for slew in slews:
            design = Design(library, stem, name, netlist, load, slew, bound=bound)
            designs.append(design)
            if name in HAND:
                try:
                    design.untimed = absent_cells(netlist, cells, rows, corner, pending)
                except AcsentError as error:
                    design.problems.append(str(error))
            if name in SPEF_DESIGNS and not design.untimed and not design.problems:
                designs.append(Design(library, stem, name, netlist, load, slew, spef=True, bound=bound))
    return designs


def short_cell(cell):
    match = KIT_SUFFIX.match(cell)
    return match.group("base") if match else cell


def time_sensitised(checks, sections, order, functions):
    """Arrivals of each check under case analysis, held against the edge that the cell logic gives."""
    for check in checks:
        try:
            high = evaluate(order, functions, {**check.state, check.path.launch: 1})
            output_edge = "rise" if high[check.path.output] else "fall"
            for edge in ("rise", "fall"):
                timed = parse_one_path(section(sections, f"path {check.number} {edge}"))
                anyway = parse_one_path(section(sections, f"path {check.number} {edge} any"))
                if timed.through() != check.path.through() or timed.launch_edge != edge:
                    raise AcsentError(f"OpenSTA timed another path under case analysis for the {edge} launch edge")
                expected = output_edge if edge == "rise" else OTHER_EDGE[output_edge]
                if timed.output_edge != expected:
                    raise AcsentError(f"OpenSTA gives the {edge} launch edge a {timed.output_edge} output, "
                                      f"the cell logic a {expected} output")
                check.timed[edge] = (timed.arrival, timed.output_edge)
                check.any_state[edge] = anyway.arrival
        except AcsentError as error:
            check.problems.append(str(error))


def prepare(design, corner, thresholds, build, study=False):
    """Worst paths and the SDF round trip, then per path a sensitising state, its case-analysis timing and its deck."""
    outcome = Outcome(design, warnings=[] if study else None)
    folder = design.folder(build)
    os.makedirs(folder, exist_ok=True)
    netlist = read_netlist(design.netlist)
    cells = cell_logic(instance.cell for instance in netlist.instances)
    functions = {cell: logic for cell, (_, logic) in cells.items()}
    order = instance_order(netlist, functions)
    held = port_timed_cells(design.library)
    environment = {"ACSENT_LIB": os.path.abspath(design.library), "ACSENT_NETLIST": os.path.abspath(design.netlist),
                   "ACSENT_TOP": netlist.top, "ACSENT_SLEW": f"{design.slew_ps:g}",
                   "ACSENT_LOAD": f"{design.load_ff:g}", "ACSENT_PATHS": str(REPORTED_PATHS),
                   "ACSENT_SDF": os.path.abspath(os.path.join(folder, f"{netlist.top}.sdf"))}

    # lumped wires into SPEF
    parasitics = None
    if design.spef:
        wire = read_wire_model()
        parasitics = wire_parasitics(netlist, functions, wire)
        spef = os.path.join(folder, f"{netlist.top}.spef")
        with open(spef, "w") as handle:
            handle.write(spef_text(netlist, parasitics, wire))
        environment["ACSENT_SPEF"] = os.path.abspath(spef)
        outcome.spef = (f"{spef}, {len(parasitics)} nets, {wire.microns_per_fanout:g} um of {wire.layer} a fanout at "
                        f"{wire.ohm_per_micron:g} ohm/um and {wire.ff_per_micron:g} fF/um from {wire.source}")

    # startpoints, worst paths and SDF round trip
    sections = run_sta("worst.tcl", environment, warnings=outcome.warnings)
    scan = section(sections, "startpoints")
    outcome.scan, outcome.unconstrained = parse_startpoints(scan), unconstrained_endpoints(scan)
    before, after = parse_arrivals(sections, "before"), parse_arrivals(sections, "after")
    outcome.sdf = (*sdf_change(before, after), len(before))
    if outcome.scan[1] or outcome.unconstrained:
        return outcome
    paths = worst_paths(parse_paths(section(sections, "worst")))

    # sensitising states
    for number, path in enumerate(paths, 1):
        check = Check(number, path, ", ".join(f"{short_cell(netlist.instance(name).cell)} {entry}"
                                              for name, entry, _ in path.stages), bound=design.bound)
        try:
            check.state = sensitising_state(netlist, functions, path, order, held)
        except AcsentError as error:
            check.problems.append(str(error))
        outcome.checks.append(check)

    # case analysis and decks
    sensitised = [check for check in outcome.checks if check.state is not None]
    if not sensitised:
        return outcome
    cases = os.path.join(folder, "cases.tcl")
    with open(cases, "w") as handle:
        handle.write(cases_tcl(sensitised))
    outcome.environment = {**environment, "ACSENT_CASES": os.path.abspath(cases)}
    outcome.order, outcome.functions = order, functions
    sections = run_sta("sensitised.tcl", outcome.environment, warnings=outcome.warnings)
    time_sensitised(sensitised, sections, order, functions)
    # every net of the design must settle between the edges, so the wait follows the slowest path reported
    wait = (1.5 * paths[0].arrival + 50) * PICO
    for check in sensitised:
        if not check.problems:
            check.deck = render_path_deck(netlist, cells, order, check.path, check.state, corner, thresholds,
                                          design.slew_ps, design.load_ff, wait, parasitics)
    return outcome


def library_outcomes(library, build, rows, names, pending=PENDING, past_gate=False, study=False):
    """The prepared designs of a library, each that cannot be timed with its reason or problem, and the library's
    corner name (None where the library cannot be read)."""
    from acsent.characterise import corner_thresholds
    try:
        corner = library_corner(library)
        designs = library_designs(library, build, rows, names, corner.name, pending, past_gate)
        thresholds = corner_thresholds(library_flavour(library), corner)
    except AcsentError as error:
        stem = os.path.splitext(os.path.basename(library))[0]
        return [Outcome(Design(library, stem, "designs", library, LOAD_FF), problems=[str(error)])], None
    outcomes = []
    for design in designs:
        if design.untimed:
            print(f"{design.label} is not timed, because {design.untimed}", file=sys.stderr)
            outcomes.append(Outcome(design, untimed=design.untimed))
        elif design.problems:
            outcomes.append(Outcome(design, problems=list(design.problems)))
        else:
            try:
                outcomes.append(prepare(design, corner, thresholds, build, study))
            except AcsentError as error:
                outcomes.append(Outcome(design, problems=[str(error)]))
    return outcomes, corner.name


def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def state_text(state):
    return " ".join(f"{port}={value}" for port, value in state.items()) if state else "none"


def largest_error(outcomes):
    """The row of largest error in %, as (|%|, design label, path number, launch edge)."""
    largest = None
    for outcome in outcomes:
        for check in outcome.checks:
            for row in check.rows():
                if largest is None or abs(row[5]) > largest[0]:
                    largest = (abs(row[5]), outcome.design.label, check.number, row[0])
    return largest


def failures(outcome, judged=True):
    """FAIL lines of a design. A scratch study is not judged against the path bound, and reports its errors."""
    name = outcome.design.label
    if outcome.untimed:
        return []
    found = [f"FAIL {name}: {problem}" for problem in outcome.problems]
    if outcome.sdf is None and not outcome.problems:
        found.append(f"FAIL {name}: no SDF round trip")
    if outcome.sdf is not None and outcome.sdf[0] > SDF_PICOSECONDS:
        found.append(f"FAIL {name}: the SDF read back moves an arrival by {outcome.sdf[0]:.3f} ps")
    if outcome.scan is None and not outcome.problems:
        found.append(f"FAIL {name}: no startpoint scan")
    ends = {}
    for endpoint, pin in outcome.scan[1] if outcome.scan else []:
        ends.setdefault(pin, []).append(endpoint)
    found += [f"FAIL {name}: paths to {spoken(endpoints)} start at the cell pin {pin}, not at a port, "
              f"on {outcome.design.library}" for pin, endpoints in ends.items()]
    found += [f"FAIL {name}: the endpoint {endpoint} is unconstrained, as no clocked path reaches it, on "
              f"{outcome.design.library}" for endpoint in outcome.unconstrained]
    for check in outcome.checks:
        found += [f"FAIL {name} path {check.number} ({check.path.label}): {problem}" for problem in check.problems]
        if not check.problems and not check.rows():
            found.append(f"FAIL {name} path {check.number} ({check.path.label}): not simulated")
        for edge, _, _, _, _, share, within in check.rows():
            if judged and not within:
                found.append(f"FAIL {name} path {check.number} ({check.path.label}), {edge} launch edge: "
                             f"{share:+.2f} % against ngspice, bound {check.bound:g} %")
    return found


def report(outcomes, command, wall, simulations, pending=PENDING, study=False, corners=("tt",)):
    at = " and ".join(dict.fromkeys(corner.upper() for corner in corners))
    title = f"Study of timed paths at {at}" if study else f"Timed paths at {at}"
    lines = [f"# {title}", "", f"Made by `{command}` at commit {commit()}.", "",
             f"The {PATH_COUNT} worst paths of each design by OpenSTA, both launch edges, timed again with "
             f"`set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice "
             f"under truncation-error control (trtol=0.2) with a {STEP_PS:g} ps step cap.", ""]
    if study:
        lines += [f"Errors against ngspice are reported and not judged against the {PATH_PERCENT:g} % bound, and "
                  "OpenSTA's warnings are listed instead of failing the run."]
        if any(os.sep + "scratch" + os.sep in outcome.design.library for outcome in outcomes):
            lines += ["The libraries under build/scratch are scratch libraries, never released, which "
                      "signoff/pending lists with the reason they are not written: the cells left out for another "
                      "output's load, with their tables for equal loads on every output (equal_load) or in the kit's "
                      "form with timing groups from the output port (kit_form), or a corner whose timed paths miss."]
        lines.append("")
    if any(outcome.design.bound == CLASS_PERCENT for outcome in outcomes):
        lines += [f"The chains past the gate's fanouts and ramps are judged against the bound of their class, "
                  f"{CLASS_PERCENT:g} %, because no pin capacitance times them within {PATH_PERCENT:g} % together with "
                  "the gate's designs (doc/manual.rst, \"Timed paths\").", ""]
    for outcome in outcomes:
        design = outcome.design
        lines += [f"## {design.label}", ""]
        if outcome.untimed:
            twin = " with or without SPEF" if design.name in SPEF_DESIGNS else ""
            lines += [f"Not timed{twin}, because {outcome.untimed}.", ""]
        if outcome.checks or outcome.sdf or outcome.scan:
            lines += [f"{design.netlist}, input slew {design.slew_ps:g} ps, {design.load_ff:g} fF on every output.", ""]
        if outcome.checks:
            lines += ["| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | "
                      "OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |", "|---" * 11 + "|"]
        for check in outcome.checks:
            path = check.path
            for edge, output_edge, timed, simulated, error, share, _ in check.rows():
                lines.append(f"| {check.number} | {path.launch} | {edge} | {path.output} {output_edge} | "
                             f"{check.cells} | {state_text(check.state)} | {check.any_state[edge]:.3f} | "
                             f"{timed:.3f} | {simulated:.3f} | {error:+.3f} | {share:+.2f} |")
            if not check.rows():
                lines.append(f"| {check.number} | {path.launch} | | {path.output} | {check.cells} | "
                             f"{state_text(check.state)} | | | | | |")
        if outcome.checks:
            lines.append("")
        if outcome.sdf is not None:
            change, pin, key, count = outcome.sdf
            where = f" ({key.replace('_', ' ')} at {pin})" if pin else ""
            lines.append(f"SDF written and read back with no warning: min and max arrivals at {count} pins, "
                         f"largest change {change:.3f} ps{where}, bound {SDF_PICOSECONDS:g} ps.")
        if outcome.spef:
            lines.append(f"SPEF read with no warning: {outcome.spef}.")
        if outcome.scan is not None:
            count, starts = outcome.scan
            pins = sorted({pin for _, pin in starts})
            lines.append(f"Startpoints scanned at every endpoint ({count}): " + (
                f"paths start at the cell pins {spoken(pins)}." if pins else "every one a port."))
        if outcome.warnings is not None:
            counted = {}
            for warning in outcome.warnings:
                # the library was handed to OpenSTA by its absolute path
                warning = warning.replace(os.path.abspath(design.library), design.library)
                counted[warning] = counted.get(warning, 0) + 1
            lines.append(f"OpenSTA printed {len(outcome.warnings)} warnings" + (":" if counted else "."))
            lines += [f"- {warning}" + (f" ({count} times)" if count > 1 else "") for warning, count in counted.items()]
        lines.append("")
    largest = largest_error(outcomes)
    if largest:
        lines += [f"Largest error {largest[0]:.2f} % ({largest[1]} path {largest[2]}, {largest[3]} launch edge).", ""]
    timepoints = sum(check.simulated["timepoints"] for o in outcomes for check in o.checks if check.simulated)
    lines += [f"{simulations} ngspice runs, {timepoints} timepoints, wall time {wall:.0f} s.", ""]
    found = [line for outcome in outcomes for line in failures(outcome, judged=not study)]
    if not outcomes:
        found.append("FAIL: no library")
    lines += found
    untimed = [outcome.design.label for outcome in outcomes if outcome.untimed]
    if study and not found:
        lines.append("DONE: every design timed and simulated, errors reported and not judged")
    elif not found:
        bounds = " and ".join(f"{bound:g} %" for bound in sorted({o.design.bound for o in outcomes}))
        lines.append(f"PASS: every path and launch edge within {bounds} of ngspice, "
                     f"every startpoint a port, every SDF read back unchanged"
                     + (f", with {', '.join(untimed)} not timed as {pending} lists" if untimed else ""))
    return "\n".join(lines), not found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.paths", description="worst paths of the hand and mapped "
                                     "designs in OpenSTA against ngspice")
    parser.add_argument("libraries", nargs="*", metavar="LIB", default=list(LIBRARIES))
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=pool.worker_count, default=pool.usable_cores())
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--designs", nargs="+", choices=CHOICES)
    parser.add_argument("--study", action="store_true",
                        help="scratch libraries: keep OpenSTA's warnings and report errors without the path bound")
    parser.add_argument("--class", dest="past_gate", action="store_true",
                        help=f"the chains past the gate's fanouts and ramps, judged against {CLASS_PERCENT:g} %%")
    args = parser.parse_args(argv)
    args.designs = args.designs or list(CLASS_CHAINS if args.past_gate else DESIGNS)
    command = " ".join(["python -m acsent.paths", *(sys.argv[1:] if argv is None else argv)]).strip()
    started = time.time()
    try:
        with open(args.pending) as handle:
            rows = read_rows(handle.read())
    except (OSError, AcsentError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    outcomes, corners = [], []
    for library in args.libraries:
        found, corner = library_outcomes(library, args.build, rows, args.designs, args.pending, args.past_gate,
                                         args.study)
        outcomes += found
        corners += [corner] if corner else []

    checks = [check for outcome in outcomes for check in outcome.checks if check.deck is not None]
    simulate_checks(checks, args.workers, os.path.join(args.build, "runs"))
    text, passed = report(outcomes, command, time.time() - started, len(checks), args.pending, args.study,
                          corners or ("tt",))
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
