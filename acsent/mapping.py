import argparse
import collections
import itertools
import json
import os
import re
import shutil
import string
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field

from acsent.compare import Expression
from acsent.errors import AcsentError
from acsent.netlist import KIT_SUFFIX
from acsent.liberty import read_library
from acsent.tools import commit
from acsent.verilog import library_models, save

SCRIPTS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "yosys")
DESIGNS = (("adder4", "adder4.v"), ("control", "control.v"))
# designs with registers, each with its RTL files
REGISTERED = (("pipeline", ("adder4.v", "pipeline.v")),)
LIBRARIES = tuple(os.path.join("build", "lib", f"acsent_{flavour}_tt.lib") for flavour in ("R", "L", "SL"))
# without an inverter and a two-input gate ABC cannot map an adder onto the other cells (design review DR2), and
# without a buffer its &nf stops with status B (INVx1, NAND2xp5 and XNOR2xp5 alone, Yosys 0.69); the truth tables
# over the inputs in name order, first input most significant
MAPPING_FUNCTIONS = {"inverter": (1, 0), "two-input NAND": (1, 1, 1, 0), "buffer": (0, 1)}
SUCCESS = "SAT proof finished - no model found: SUCCESS!"
FAILURE = "SAT proof finished - model found: FAIL!"
PROVEN = "Equivalence successfully proven!"
TIMEOUT = 600


@dataclass
class Outcome:
    library: str
    design: str
    cells: collections.Counter = None
    proof: str = "not run"
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return self.proof == "equal" and not self.problems


def script_path(path):
    path = os.path.abspath(path)
    if any(character.isspace() for character in path):
        raise AcsentError(f"{path}: a path in a Yosys script must hold no spaces")
    return path


def render(name, **values):
    with open(os.path.join(SCRIPTS, name)) as handle:
        return string.Template(handle.read()).substitute(values)


def run_yosys(script, folder, name):
    """Run one script in quiet mode, where anything Yosys prints is a warning or an error.

    Each run gets a new TMPDIR, because Yosys keeps ABC's form of a Liberty there keyed by path and time,
    and a library rewritten within the same second would otherwise map onto cells it no longer holds.
    """
    path, log = os.path.join(folder, f"{name}.ys"), os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(script)
    if os.path.exists(log):
        os.remove(log)
    temporary = tempfile.mkdtemp(prefix=f"tmp-{name}-", dir=folder)
    try:
        run = subprocess.run(["yosys", "-q", "-l", log, "-s", path], capture_output=True, text=True,
                             timeout=TIMEOUT, env={**os.environ, "TMPDIR": temporary})
    except FileNotFoundError:
        raise AcsentError("yosys not found")
    except subprocess.TimeoutExpired:
        raise AcsentError(f"yosys did not finish {path} in {TIMEOUT} s")
    finally:
        shutil.rmtree(temporary, ignore_errors=True)
    console = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    if not os.path.exists(log):
        raise AcsentError(f"yosys wrote no log for {path}: " + " | ".join(console[:5]))
    with open(log) as handle:
        return run.returncode, console, handle.read()


def require_cells(library):
    """An inverter, a two-input NAND and a buffer, found by their functions, without which ABC cannot map the
    designs."""
    flavours = {match.group("flavour") for cell in library.cells if (match := KIT_SUFFIX.match(cell))}
    if len(flavours) > 1:
        raise AcsentError(f"{library.path}: cells of the flavours {', '.join(sorted(flavours))} in one library")
    found = {kind: False for kind in MAPPING_FUNCTIONS}
    for cell in library.cells.values():
        inputs = sorted(pin for pin, direction in cell.pins.items() if direction == "input")
        if len(cell.functions) != 1:
            continue
        expression = Expression(next(iter(cell.functions.values())))
        table = tuple(expression.value(dict(zip(inputs, values))) for values in itertools.product((0, 1),
                                                                                                  repeat=len(inputs)))
        for kind, truth in MAPPING_FUNCTIONS.items():
            found[kind] = found[kind] or table == truth
    missing = [kind for kind, present in found.items() if not present]
    if missing:
        raise AcsentError(f"{library.path} holds no {' and no '.join(missing)}, without which ABC cannot map "
                          f"onto the library (doc/design_review.rst, DR2 and CF3)")


def used_cells(path, top, library):
    """Cell counts of a mapped netlist, and what keeps it from being a netlist of library cells alone."""
    try:
        with open(path) as handle:
            module = json.load(handle)["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        raise AcsentError(f"{path}: no mapped module {top} ({type(error).__name__}: {error})")
    counts, problems, drivers, loads = collections.Counter(), [], {}, []
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            if entry["direction"] == "input":
                drivers[bit] = f"input {port}"
            else:
                loads.append((f"output {port}[{index}]", bit, True))
    for name, instance in module["cells"].items():
        kind = instance["type"]
        counts[kind] += 1
        cell = library.cells.get(kind)
        if cell is None:
            problems.append(f"{name} is {kind}, which is not a cell of the library")
            continue
        for pin in cell.pins:
            if pin not in instance["connections"]:
                problems.append(f"{name} ({kind}) leaves {pin} unconnected")
        for pin, bits in instance["connections"].items():
            direction = cell.pins.get(pin)
            if direction not in ("input", "output"):
                problems.append(f"{name} ({kind}) connects {pin}, which is no input or output of the cell")
                continue
            for bit in bits:
                if direction == "input":
                    loads.append((f"{name}.{pin}", bit, False))
                elif bit in drivers:
                    problems.append(f"{name}.{pin} and {drivers[bit]} drive one net")
                else:
                    drivers[bit] = f"{name}.{pin}"
    for where, bit, port in loads:
        if isinstance(bit, str):
            problems.append(f"{where} is tied to the constant {bit}, and the library has no tie cell")
        elif bit not in drivers:
            problems.append(f"{where} is not driven")
        elif port and drivers[bit].startswith("input "):
            problems.append(f"{where} is wired straight to {drivers[bit]} with no cell between")
    return counts, problems


def proof_result(returncode, console, log):
    """equal or not equal from Yosys's sat; an undecided or unreadable run is an error, never a pass."""
    lines = [line.strip() for line in log.splitlines()]
    if lines.count(SUCCESS) == 1 and FAILURE not in lines and returncode == 0 and not console:
        return "equal"
    if FAILURE in lines and SUCCESS not in lines:
        return "not equal"
    raise AcsentError("the proof did not finish: " + " | ".join(
        console[:5] or [f"exit status {returncode} and no SAT result in the log"]))


def equivalence_result(returncode, console, log, outputs):
    """equal or not proved from Yosys's equiv_status; a proof that matched fewer signals than the design has output
    bits proves nothing, and an unreadable run is an error."""
    lines = [line.strip() for line in log.splitlines()]
    found = [int(match.group(1)) for line in lines
             if (match := re.fullmatch(r"Found (\d+) \$equiv cells in equiv:", line))]
    if len(found) != 1:
        raise AcsentError("the proof did not finish: " + " | ".join(
            console[:5] or [f"exit status {returncode} and no equiv_status in the log"]))
    if found[0] < outputs:
        raise AcsentError(f"the proof matched {found[0]} signals of the RTL and the netlist, fewer than their "
                          f"{outputs} output bits")
    if lines.count(PROVEN) == 1 and returncode == 0 and not console:
        return "equal"
    if returncode != 0 and PROVEN not in lines and any("unproven $equiv cells" in line for line in console):
        return "not proved"
    raise AcsentError("the proof did not finish: " + " | ".join(console[:5] or [f"exit status {returncode}"]))


def prove(rtl, top, netlist, models, folder, outputs=None):
    """The mapped netlist against its RTL: a combinational design by a miter and SAT, and a design with registers,
    given its count of output bits, by induction over the signals matched by name."""
    proof = os.path.join(SCRIPTS, "miter.ys" if outputs is None else "equiv.ys")
    script = render("prove.ys", top=top, rtl=" ".join(script_path(path) for path in rtl_files(rtl)),
                    netlist=script_path(netlist), models=" ".join(script_path(model) for model in models),
                    proof=script_path(proof))
    result = run_yosys(script, folder, "prove")
    return proof_result(*result) if outputs is None else equivalence_result(*result, outputs)


def rtl_files(rtl):
    return [rtl] if isinstance(rtl, str) else list(rtl)


def map_design(library, top, rtl, folder, sequential=None):
    netlist, netlist_json = os.path.join(folder, f"{top}.v"), os.path.join(folder, f"{top}.json")
    registers = f"dfflibmap -liberty {script_path(sequential)}" if sequential else ""
    script = render("map.ys", top=top, rtl=" ".join(script_path(path) for path in rtl_files(rtl)),
                    liberty=script_path(library.path), netlist=script_path(netlist), json=script_path(netlist_json),
                    registers=registers)
    returncode, console, _ = run_yosys(script, folder, "map")
    if returncode != 0 or console:
        raise AcsentError(f"yosys could not map {top}: " + " | ".join(console[:5] or [f"exit status {returncode}"]))
    return netlist, *used_cells(netlist_json, top, library)


def map_library(path, folder, designs=DESIGNS, netlists=None):
    """Map each design onto one library and prove it equal to its RTL with the library's Verilog models, made from
    the kit's netlists or from the given netlist files."""
    outcomes = [Outcome(path, design) for design, _ in designs]
    shutil.rmtree(folder, ignore_errors=True)
    try:
        library = read_library(path)
        require_cells(library)
        models = save(library_models(path, netlists), os.path.join(folder, "verilog"))
    except AcsentError as error:
        for outcome in outcomes:
            outcome.problems.append(str(error))
        return outcomes
    for outcome, (design, source) in zip(outcomes, designs):
        run = os.path.join(folder, design)
        os.makedirs(run)
        rtl = os.path.join(SCRIPTS, source)
        try:
            netlist, outcome.cells, outcome.problems = map_design(library, design, rtl, run)
            if not outcome.problems:
                outcome.proof = prove(rtl, design, netlist, models, run)
        except AcsentError as error:
            outcome.problems.append(str(error))
    return outcomes


def map_registered(path, sequential, folder, designs=REGISTERED):
    """Map each design with registers, its flip-flops onto the sequential library and its logic onto the other, and
    prove it equal to its RTL over clock cycles."""
    outcomes = [Outcome(path, design) for design, _ in designs]
    shutil.rmtree(folder, ignore_errors=True)
    try:
        library = read_library(path)
        require_cells(library)
        storage = read_library(sequential)
        shared = sorted(set(library.cells) & set(storage.cells))
        if shared:
            raise AcsentError(f"{', '.join(shared)} in both {path} and {sequential}")
        library.cells.update(storage.cells)
        models = save({**library_models(path), **library_models(sequential)}, os.path.join(folder, "verilog"))
    except AcsentError as error:
        for outcome in outcomes:
            outcome.problems.append(str(error))
        return outcomes
    for outcome, (design, sources) in zip(outcomes, designs):
        run = os.path.join(folder, design)
        os.makedirs(run)
        rtl = [os.path.join(SCRIPTS, source) for source in sources]
        try:
            netlist, outcome.cells, outcome.problems = map_design(library, design, rtl, run, sequential)
            if not outcome.problems:
                outputs = sum(len(bits) for bits in port_bits(os.path.join(run, f"{design}.json"), design))
                outcome.proof = prove(rtl, design, netlist, models, run, outputs)
        except AcsentError as error:
            outcome.problems.append(str(error))
    return outcomes


def port_bits(path, top, direction="output"):
    with open(path) as handle:
        ports = json.load(handle)["modules"][top]["ports"]
    return [entry["bits"] for entry in ports.values() if entry["direction"] == direction]


def short_name(cell):
    match = KIT_SUFFIX.match(cell)
    return match.group("base") if match else cell


def report(outcomes, command, version, designs=DESIGNS):
    lines = [f"# Yosys mapping, made by `{command}` at commit {commit()}", "",
             f"{version}, designs {' and '.join(f'yosys/{source}' for _, source in designs)}.", "",
             "| library | design | cells used | instances | proof |", "|---|---|---|---|---|"]
    for outcome in outcomes:
        used, count = "", ""
        if outcome.cells is not None:
            used = ", ".join(f"{number} {short_name(cell)}" for cell, number in sorted(outcome.cells.items()))
            count = str(sum(outcome.cells.values()))
        lines.append(f"| {outcome.library} | {outcome.design} | {used} | {count} | {outcome.proof} |")
    lines.append("")
    failed = [outcome for outcome in outcomes if not outcome.passed]
    for outcome in failed:
        for problem in outcome.problems or [f"the mapped netlist is {outcome.proof} to its RTL"]:
            lines.append(f"FAIL {outcome.library} {outcome.design}: {problem}")
    if not failed:
        lines.append("PASS: every design is mapped onto library cells alone and proved equal to its RTL")
    return "\n".join(lines)


def yosys_version():
    try:
        run = subprocess.run(["yosys", "-V"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "Yosys not found"
    return run.stdout.strip().split(" (")[0] or "Yosys of unknown version"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.mapping",
                                     description="map two designs onto each library with Yosys and prove them equal")
    parser.add_argument("libraries", nargs="*", metavar="LIB", default=list(LIBRARIES))
    parser.add_argument("--build", default="build")
    parser.add_argument("--designs", nargs="+", choices=[name for name, _ in DESIGNS], help="map only these designs")
    parser.add_argument("--netlist", action="append", metavar="FILE",
                        help="the netlist files of cells the kit does not hold; may repeat")
    args = parser.parse_args(argv)
    designs = [entry for entry in DESIGNS if not args.designs or entry[0] in args.designs]
    command = " ".join(["python -m acsent.mapping", *(sys.argv[1:] if argv is None else argv)])
    outcomes, folders = [], collections.Counter()
    for path in args.libraries:
        stem = os.path.splitext(os.path.basename(path))[0]
        folders[stem] += 1
        label = stem if folders[stem] == 1 else f"{stem}-{folders[stem]}"
        outcomes.extend(map_library(path, os.path.join(args.build, "mapping", label), designs, args.netlist))
    print(report(outcomes, command.strip(), yosys_version(), designs))
    return 0 if all(outcome.passed for outcome in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
