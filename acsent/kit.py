import argparse
import concurrent.futures
import multiprocessing
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field

from acsent import liberty, pending, pool
from acsent.compare import (GROUPING, IMPOSSIBLE_EDGE, LONE_EDGE, NO_NON_UNATE_DEFAULT, PORT_LOAD, PORT_NOT_WRITTEN,
                            compare_cell, storage_findings, write_findings)
from acsent.constants import cell_logic
from acsent.errors import AcsentError
from acsent.netlist import FLAVOURS, kit_netlist, read_cell, read_subcircuits, split_cell_name
from acsent.tools import commit
from acsent.sequential import SequentialRefusal
from acsent.sequential import derive as derive_storage
from acsent.stages import PhysicalCell, StorageLoop

SEQUENTIAL_ROW = "acsent-own:kit:sequential"
UNEXPLAINED_ROW = re.compile(r"^acsent-own:kit:(?P<cell>\w+)$")

# outcome, whether it passes, and the text of the report
OUTCOMES = {
    "match": (True, "functions, pins and timing groups match"),
    "explained": (True, "findings, each with a known reason"),
    "physical": (True, "physical cell with no signal pin, nothing derived"),
    "sequential": (True, "sequential: storage group, clock, stored values, set and reset and timing groups match, "
                   "or differ with a known reason; characterised only in the sample of make sequential and, for R, once "
                   "outside CI (signoff/pending, acsent-own:kit:sequential)"),
    "storage": (True, "storage that acsent cannot name yet (signoff/pending, acsent-own:kit:sequential)"),
    "listed": (True, "findings with no known reason, listed by name in signoff/pending"),
    "unexplained": (False, "findings with no known reason"),
    "refused": (False, "refused"),
    "crash": (False, "crash"),
}

REASONS = {
    GROUPING: "grouping differs (DR23)",
    IMPOSSIBLE_EDGE: "the port's edge the output cannot make",
    LONE_EDGE: "a state alone on its edge, in the kit's default (DR23)",
    NO_NON_UNATE_DEFAULT: "no non_unate default (DR15)",
    PORT_NOT_WRITTEN: "arcs from an output port in the JSON only",
    PORT_LOAD: "no load axis for the other output",
}


@dataclass
class Result:
    cell: str
    outcome: str
    text: str = ""
    findings: list = field(default_factory=list)
    seconds: float = 0.0


def kit_cells(flavour):
    """Every subcircuit of the flavour's netlist file that is not a parasitic subcircuit of another."""
    path = kit_netlist(f"INVx1_ASAP7_75t_{flavour}")
    return sorted(read_subcircuits(path, lambda name: not name.startswith("PM_")))


def shipped_sequential(cell):
    try:
        shipped = liberty.shipped_cell(cell, tables=False)
    except AcsentError:
        return False
    names = {group.group_name for group in shipped.group.groups}
    return bool(names & {"ff", "latch", "statetable"}) or shipped.group.get("clock_gating_integrated_cell") is not None


def judge(cell, build, findings_folder, command):
    sequential_cell = False
    try:
        netlist = read_cell(cell)
        try:
            logic = cell_logic(netlist, build=build)
        except StorageLoop:
            sequential_cell = True
            derive_storage(netlist)
            findings = storage_findings(cell, netlist)
        else:
            findings = compare_cell(cell, logic=logic)
    except PhysicalCell as error:
        try:
            shipped = liberty.shipped_cell(cell, tables=False)
        except AcsentError:
            return Result(cell, "physical", "not in the shipped Liberty either")
        signal = [str(p.args[0]) for p in shipped.group.get_groups("pin")]
        if signal:
            return Result(cell, "refused", f"{error}; the kit's cell has pins {', '.join(signal)}")
        return Result(cell, "physical", "the kit's cell has no signal pin either")
    except SequentialRefusal as error:
        if shipped_sequential(cell):
            return Result(cell, "storage", str(error))
        return Result(cell, "refused", f"{error}; the kit's cell holds no ff, latch or statetable group")
    except AcsentError as error:
        return Result(cell, "refused", str(error))
    except Exception as error:
        return Result(cell, "crash", f"{type(error).__name__}: {error}")
    write_findings(findings_folder, cell, findings, command)
    if shipped_sequential(cell) != sequential_cell:
        kind = "combinational" if not sequential_cell else "sequential"
        return Result(cell, "refused", f"derived as {kind}, but the kit's cell is not", findings)
    if any(not f.reason for f in findings):
        return Result(cell, "unexplained", "; ".join(f.line() for f in findings if not f.reason), findings)
    if sequential_cell:
        return Result(cell, "sequential", reason_counts(findings), findings)
    if not findings:
        return Result(cell, "match", "", findings)
    return Result(cell, "explained", reason_counts(findings), findings)


def reason_counts(findings):
    counts = {}
    for finding in findings:
        label = REASONS.get(finding.reason, finding.reason)
        counts[label] = counts.get(label, 0) + 1
    return ", ".join(f"{label} {count}" for label, count in counts.items())


def read_files(flavour, names=()):
    """The flavour's subcircuits (those named, or all), with the netlist file and shipped TT Liberty read once
    before any cell is timed."""
    cells = kit_cells(flavour)
    if names:
        chosen = [name if "_ASAP7_" in name else f"{name}_ASAP7_75t_{flavour}" for name in names]
        missing = [cell for cell in chosen if cell not in cells]
        if missing:
            raise AcsentError(f"{', '.join(missing)}: not a subcircuit of the {flavour} netlist file")
        cells = chosen
    for path in liberty.shipped_libraries(flavour):
        liberty.cell_starts(path)
    return cells


def sweep(flavour, build, command, names=(), progress=sys.stderr):
    results = []
    folder = os.path.join(build, "kit", "findings", flavour)
    for number, cell in enumerate(read_files(flavour, names), 1):
        start = time.process_time()
        result = judge(cell, build, folder, command)
        result.seconds = time.process_time() - start
        results.append(result)
        if progress and number % 50 == 0:
            print(f"  {flavour}: {number} cells read", file=progress, flush=True)
    return results


def apply_pending(results, rows):
    """Cells with findings of no known reason that a row names stand as listed; the storage cells must all be named
    in the sequential row. Returns the problems with the list."""
    problems = []
    keys = dict(rows)
    listed = {m.group("cell") for key, _ in rows if (m := UNEXPLAINED_ROW.match(key)) and key != SEQUENTIAL_ROW}
    named = set(re.findall(r"\b\w+\b", keys.get(SEQUENTIAL_ROW, "")))
    for result in results:
        if result.outcome == "unexplained" and result.cell in listed:
            result.outcome = "listed"
        if result.outcome == "storage" and split_cell_name(result.cell)[0] not in named:
            problems.append(f"{result.cell} is refused as storage and {SEQUENTIAL_ROW} does not name it")
    for cell in sorted(listed):
        found = [r for r in results if r.cell == cell]
        if found and found[0].outcome != "listed":
            problems.append(f"acsent-own:kit:{cell} stands in the pending list, but the cell's outcome is "
                            f"{found[0].outcome}")
    return problems


def report(path, by_flavour, command, cpu, problems):
    lines = [f"# The kit's cells read as new cells", "",
             f"Made by `{command}` at commit {commit()}: every subcircuit of the R, L and SL netlist files read, "
             "its logic and arcs derived, and compared with the shipped TT Liberty (doc/manual.rst, \"The kit's "
             "cells\"). Each cell's findings are under build/kit/findings.", "",
             "| outcome | " + " | ".join(by_flavour) + " |", "|---|" + "---|" * len(by_flavour)]
    for outcome, (_, text) in OUTCOMES.items():
        counts = [sum(r.outcome == outcome for r in results) for results in by_flavour.values()]
        lines.append(f"| {text} | " + " | ".join(str(c) for c in counts) + " |")
    lines.append("| subcircuits | " + " | ".join(str(len(r)) for r in by_flavour.values()) + " |")
    lines += ["", "## Derivation time", "",
              "CPU time of the whole sweep per flavour in one process: the files' reading (the netlist file and the "
              "shipped Liberty, read once), then each cell's read, derivation and comparison. The operating points "
              "of the tie cells run in a worker and count as the process's children. A cell's own time leaves out "
              "the files' reading.", "",
              "| flavour | CPU s | slowest cell | its CPU s |", "|---|---|---|---|"]
    for flavour, results in by_flavour.items():
        slowest = max(results, key=lambda r: r.seconds)
        lines.append(f"| {flavour} | {cpu[flavour]:.1f} | {slowest.cell} | {slowest.seconds:.2f} |")
    lines += ["", "## Cells that do not match", "", "| cell | outcome | reasons |", "|---|---|---|"]
    for results in by_flavour.values():
        for result in results:
            if result.outcome == "match":
                continue
            text = result.text.replace("|", "\\|")
            lines.append(f"| {result.cell} | {OUTCOMES[result.outcome][1]} | {text} |")
    if problems:
        lines += ["", "## Problems with the pending list", ""] + [f"- {p}" for p in problems]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def flavour_sweep(task):
    """One flavour's sweep and its CPU seconds, with those of the workers it started."""
    flavour, build, command, names = task
    before = cpu_seconds()
    results = sweep(flavour, build, command, names, progress=None)
    pool.close_pools()
    return results, cpu_seconds() - before


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="acsent kit", description="every subcircuit of the kit's netlist files "
                                     "read as a new cell and compared with the shipped Liberty")
    parser.add_argument("cells", nargs="*", help="only these subcircuits (every one unless named)")
    parser.add_argument("--flavours", nargs="+", choices=FLAVOURS, default=list(FLAVOURS))
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", default="reports/kit_logic_tt.md")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--workers", type=pool.worker_count, default=pool.usable_cores(),
                        help="processes, one a flavour at most")
    args = parser.parse_args(argv)
    command = " ".join(["acsent kit", *args.cells] + (["--flavours", *args.flavours]
                                                      if args.flavours != list(FLAVOURS) else []))
    try:
        with open(args.pending) as handle:
            rows = pending.read_rows(handle.read())
        by_flavour, cpu = {}, {}
        tasks = [(flavour, args.build, command, tuple(args.cells)) for flavour in args.flavours]
        workers = min(len(tasks), args.workers)
        if workers == 1:
            found = [flavour_sweep(task) for task in tasks]
        else:
            # a flavour a process; each reads its own files
            context = multiprocessing.get_context("spawn")
            with concurrent.futures.ProcessPoolExecutor(workers, mp_context=context) as executor:
                found = list(executor.map(flavour_sweep, tasks))
        for (flavour, *_), (results, seconds) in zip(tasks, found):
            by_flavour[flavour], cpu[flavour] = results, seconds
    except AcsentError as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    problems = []
    for results in by_flavour.values():
        problems += apply_pending(results, rows)
    report(args.report, by_flavour, command, cpu, problems)
    failed = [r for results in by_flavour.values() for r in results if not OUTCOMES[r.outcome][0]]
    for result in failed:
        print(f"{result.cell}: {OUTCOMES[result.outcome][1]}: {result.text}")
    for problem in problems:
        print(problem)
    for flavour, results in by_flavour.items():
        print(f"{flavour}: {len(results)} subcircuits, " + ", ".join(
            f"{sum(r.outcome == o for r in results)} {o}" for o in OUTCOMES if any(r.outcome == o for r in results))
            + f", {cpu[flavour]:.1f} CPU-s")
    print(f"wrote {args.report}")
    if failed or problems:
        print(f"FAIL: {len(failed)} cells that fail and {len(problems)} problems with the pending list")
        return 1
    print("PASS: every subcircuit reads, and every finding has a known reason or a pending row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
