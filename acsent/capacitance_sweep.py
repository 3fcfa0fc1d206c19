import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from acsent import paths, pool
from acsent.errors import AcsentError
from acsent.path_decks import simulate_checks
from acsent.pending import read_rows
from acsent.sta import run_sta
from acsent.tools import commit

# factors of the pin capacitance, 0.60 to 1.60 in steps of 0.02, and of each edge's apart in steps of 0.05
FACTORS = tuple(round(0.6 + 0.02 * step, 2) for step in range(51))
EDGE_FACTORS = tuple(round(0.6 + 0.05 * step, 2) for step in range(21))
VALUE = re.compile(r"^(\s*)(capacitance|rise_capacitance|fall_capacitance)(\s*:\s*)([-+0-9.eE]+)(\s*;)", re.MULTILINE)
ATTRIBUTE = re.compile(r"^\s*(?:capacitance|rise_capacitance|fall_capacitance)\s*:", re.MULTILINE)
GROUP = re.compile(r"^\s*(cell|pin)\s*\(\s*\"?([\w$]+)\"?\s*\)", re.MULTILINE)


def scaled_pin(body, rise, fall):
    """A pin's rise_capacitance times rise, its fall_capacitance times fall and its capacitance the larger of the two,
    or where it has neither, its capacitance times the larger factor."""
    values = {match.group(2): float(match.group(4)) for match in VALUE.finditer(body)}
    new = {name: values[name] * factor for name, factor in (("rise_capacitance", rise), ("fall_capacitance", fall))
           if name in values}
    if "capacitance" in values:
        new["capacitance"] = max(new.values()) if new else values["capacitance"] * max(rise, fall)
    text = VALUE.sub(lambda m: f"{m.group(1)}{m.group(2)}{m.group(3)}{new[m.group(2)]:.6g}{m.group(5)}", body)
    return text, len(new)


def scaled_library(text, rise, fall=None):
    """The library with every pin's rise_capacitance multiplied by rise, its fall_capacitance by fall (rise where
    fall is not given) and its capacitance the larger of the two. The libraries write these on input pins only."""
    fall = rise if fall is None else fall
    groups = [(match.start(), match.group(1), match.group(2)) for match in GROUP.finditer(text)]
    if not any(kind == "cell" for _, kind, _ in groups):
        raise AcsentError("the library holds no cell")
    pieces, scaled, cell = [text[:groups[0][0]]], 0, None
    for number, (start, kind, name) in enumerate(groups):
        end = groups[number + 1][0] if number + 1 < len(groups) else len(text)
        body = text[start:end]
        cell = name if kind == "cell" else cell
        unread = len(ATTRIBUTE.findall(body)) - len(VALUE.findall(body))
        if unread:
            raise AcsentError(f"{cell}: {unread} pin capacitance values that are not numbers")
        if kind == "pin":
            body, count = scaled_pin(body, rise, fall)
            scaled += count
        pieces.append(body)
    if not scaled:
        raise AcsentError("no pin capacitance to scale")
    return "".join(pieces)


def extremes(shares):
    """The most negative and the most positive error in %."""
    if not shares:
        raise AcsentError("no timed path")
    return min(shares), max(shares)


def holding(errors, bound):
    """The factors at which both extremes of a design lie within bound, from {factor: (least, greatest)}."""
    return [factor for factor in sorted(errors) if max(-errors[factor][0], errors[factor][1]) <= bound]


def least_worst(errors):
    """(worst |error| in %, factor) at the factor where the worst is least, the lower factor at a tie; a factor may be
    a pair of rise and fall factors."""
    return min(((max(-low, high), factor) for factor, (low, high) in errors.items()))


def ranges(factors, grid=FACTORS):
    """Runs of neighbouring grid factors as text."""
    if not factors:
        return "none"
    runs, index = [], {factor: number for number, factor in enumerate(grid)}
    for factor in factors:
        if runs and index[factor] == index[runs[-1][-1]] + 1:
            runs[-1].append(factor)
        else:
            runs.append([factor])
    return ", ".join(f"{run[0]:.2f}" if len(run) == 1 else f"{run[0]:.2f} to {run[-1]:.2f}" for run in runs)


def retimed(outcome, library):
    """The error in % of each path edge of a design in OpenSTA on library, under the sensitising states and against
    the ngspice delays of its first timing."""
    checks = [check for check in outcome.checks if check.simulated and not check.problems]
    if not checks or outcome.environment is None:
        raise AcsentError(f"{outcome.design.label}: no simulated path to time again")
    again = [paths.Check(check.number, check.path, check.cells, check.state) for check in checks]
    sections = run_sta("sensitised.tcl", {**outcome.environment, "ACSENT_LIB": os.path.abspath(library)})
    paths.time_sensitised(again, sections, outcome.order, outcome.functions)
    shares = []
    for check, first in zip(again, checks):
        if check.problems:
            raise AcsentError(f"{outcome.design.label} path {check.number}: {check.problems[0]}")
        for edge in ("rise", "fall"):
            shares.append(paths.judge(check.timed[edge][0], first.simulated["delays"][edge], paths.PATH_PERCENT)[1])
    return shares


def timed_designs(library, build, rows, names, pending):
    """The prepared designs of the gate and of the class past it among names; one that is not timed, as the pending
    list allows, is left out."""
    gate = [name for name in paths.DESIGNS if name in names]
    past = [name for name in paths.CLASS_CHAINS if name in names]
    outcomes = paths.library_outcomes(library, build, rows, gate, pending)[0]
    outcomes += paths.library_outcomes(library, build, rows, past, pending, past_gate=True)[0]
    for outcome in outcomes:
        if outcome.problems:
            raise AcsentError(f"{outcome.design.label}: {outcome.problems[0]}")
    return [outcome for outcome in outcomes if not outcome.untimed]


def together(chosen, keys):
    """The factors at which every design of chosen holds, and (worst |error| in %, factor) where the worst over
    them all is least."""
    common = sorted(set.intersection(*(set(holding(errors, paths.PATH_PERCENT)) for errors in chosen)))
    combined = {key: (min(e[key][0] for e in chosen), max(e[key][1] for e in chosen)) for key in keys}
    return common, least_worst(combined)


def pair_text(pair):
    return f"{pair[0]:.2f} rise, {pair[1]:.2f} fall"


def apart_report(results):
    """Per library the pairs of rise and fall factors at which each design, and every design, holds."""
    lines = []
    count = len(EDGE_FACTORS) ** 2
    for stem, designs in results.items():
        lines += [f"## {stem}", "", "| design | error at 1.00 rise, 1.00 fall | pairs within 10 % | "
                  "least worst error |", "|---|---|---|---|"]
        for label, _, errors in designs:
            low, high = errors[(1.0, 1.0)]
            worst, pair = least_worst(errors)
            lines.append(f"| {label.removeprefix(stem).strip()} | {low:+.2f} % to {high:+.2f} % | "
                         f"{len(holding(errors, paths.PATH_PERCENT))} of {count} | {worst:.2f} % at "
                         f"{pair_text(pair)} |")
        every = [errors for _, _, errors in designs]
        common, (worst, pair) = together(every, every[0])
        lines += ["", f"Pairs at which every design holds: {len(common)} of {count}"
                  + (f" ({'; '.join(pair_text(p) for p in common)})" if common else "")
                  + f"; least worst error over them {worst:.2f} % at {pair_text(pair)}.", ""]
    return lines


def report(results, command, wall, apart=False):
    if apart:
        scaling = (f"rise_capacitance of every input pin in each library multiplied by one factor and its "
                   f"fall_capacitance by another, each from {EDGE_FACTORS[0]:.2f} to {EDGE_FACTORS[-1]:.2f} in steps "
                   f"of 0.05, and its capacitance the larger of the two")
    else:
        scaling = (f"capacitance, rise_capacitance and fall_capacitance of every input pin in each library "
                   f"multiplied by one factor from {FACTORS[0]:.2f} to {FACTORS[-1]:.2f} in steps of 0.02")
    lines = ["# Pin capacitance against the timed paths", "", f"Made by `{command}` at commit {commit()}.", "",
             f"The {scaling}; the worst paths of each design timed again in OpenSTA under their sensitising states, "
             f"against one ngspice run of each path, which the pin capacitance does not move. A design holds at a "
             f"factor when every path edge is within {paths.PATH_PERCENT:g} % of ngspice.", ""]
    if apart:
        return "\n".join(lines + apart_report(results) + [f"Wall time {wall:.0f} s."]) + "\n"
    for stem, designs in results.items():
        lines += [f"## {stem}", "", "| design | in the gate | error at 1.00 | factors within 10 % | "
                  "least worst error |", "|---|---|---|---|---|"]
        for label, gate, errors in designs:
            low, high = errors[1.0]
            worst, factor = least_worst(errors)
            lines.append(f"| {label.removeprefix(stem).strip()} | {'yes' if gate else 'no'} | {low:+.2f} % to "
                         f"{high:+.2f} % | {ranges(holding(errors, paths.PATH_PERCENT))} | {worst:.2f} % at "
                         f"{factor:.2f} |")
        gate_errors = [errors for _, gate, errors in designs if gate]
        every = [errors for _, _, errors in designs]
        lines.append("")
        for name, chosen in (("every design of the gate", gate_errors), ("every design", every)):
            if not chosen:
                continue
            common, (worst, factor) = together(chosen, FACTORS)
            lines.append(f"Factors at which {name} holds: {ranges(common)}; least worst error over them "
                         f"{worst:.2f} % at {factor:.2f}.")
        lines.append("")
    lines.append(f"Wall time {wall:.0f} s.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.capacitance_sweep",
                                     description="the timed paths of the gate and of the class past it, with every "
                                                 "pin capacitance multiplied by each of a range of factors")
    parser.add_argument("libraries", nargs="*", metavar="LIB", default=list(paths.LIBRARIES))
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=pool.worker_count, default=pool.usable_cores())
    parser.add_argument("--pending", default=paths.PENDING)
    parser.add_argument("--designs", nargs="+", choices=paths.CHOICES,
                        default=[*paths.DESIGNS, *(n for n in paths.CLASS_CHAINS if n not in paths.DESIGNS)])
    parser.add_argument("--apart", action="store_true",
                        help="scale the rise and the fall capacitance by factors of their own")
    args = parser.parse_args(argv)
    grid = [(rise, fall) for rise in EDGE_FACTORS for fall in EDGE_FACTORS] if args.apart else FACTORS
    command = " ".join(["python -m acsent.capacitance_sweep", *(sys.argv[1:] if argv is None else argv)]).strip()
    started = time.time()
    try:
        with open(args.pending) as handle:
            rows = read_rows(handle.read())
        outcomes = {library: timed_designs(library, args.build, rows, args.designs, args.pending)
                    for library in args.libraries}
        checks = [check for found in outcomes.values() for o in found for check in o.checks if check.deck]
        simulate_checks(checks, args.workers, os.path.join(args.build, "runs"))
        for found in outcomes.values():
            for outcome in found:
                problems = paths.failures(outcome, judged=False)
                if problems:
                    raise AcsentError(problems[0])
        folder = os.path.join(args.build, "capacitance")
        os.makedirs(folder, exist_ok=True)
        jobs = []
        for library, found in outcomes.items():
            with open(library) as handle:
                text = handle.read()
            stem = os.path.splitext(os.path.basename(library))[0]
            for factor in grid:
                rise, fall = factor if args.apart else (factor, factor)
                scaled = os.path.join(folder, f"{stem}_{rise:.2f}_{fall:.2f}.lib")
                with open(scaled, "w") as handle:
                    handle.write(scaled_library(text, rise, fall))
                jobs += [(library, outcome, factor, scaled) for outcome in found]
        with ThreadPoolExecutor(args.workers) as executor:
            shares = list(executor.map(lambda job: retimed(job[1], job[3]), jobs))
    except (OSError, AcsentError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    results = {}
    for (library, outcome, factor, _), found in zip(jobs, shares):
        stem = os.path.splitext(os.path.basename(library))[0]
        designs = results.setdefault(stem, {})
        gate = outcome.design.bound == paths.PATH_PERCENT
        designs.setdefault(outcome.design.label, (gate, {}))[1][factor] = extremes(found)
    results = {stem: [(label, gate, errors) for label, (gate, errors) in designs.items()]
               for stem, designs in results.items()}
    print(report(results, command, time.time() - started, args.apart), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
