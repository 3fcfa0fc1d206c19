import argparse
import collections
import json
import os
import re

SUMMARY = re.compile(r"^(?P<cell>\w+) lib=(?P<lib>\d+) unseen=(?P<unseen>\S+) seconds=(?P<seconds>\d+)"
                     r"(?: commit=(?P<commit>\S+))?$")
WORST = re.compile(r"^(?P<title>Constraints|Delays|Clock to output): (?P<points>\d+) points, worst (?P<where>.*) "
                   r"\((?P<error>[-+]\d+\.\d+) ps\), (?P<verdict>within|past) 5 % or 2 ps$")
RUNS = re.compile(r"^\w+: (?P<rows>\d+) by (?P<columns>\d+) clock to output grid, (?P<groups>\d+) constraint groups "
                  r"in (?P<runs>\d+) runs$")


def read_summary(build):
    rows = []
    with open(os.path.join(build, "summary.txt")) as handle:
        for line in handle:
            line = line.strip()
            if not line or line == "done":
                continue
            match = SUMMARY.match(line)
            if not match:
                raise SystemExit(f"{build}/summary.txt: unread line '{line}'")
            rows.append(match.groupdict())
    return rows


def cell_log(build, cell):
    with open(os.path.join(build, "log", f"{cell}.lib.log")) as handle:
        lines = handle.read().splitlines()
    runs = next((RUNS.match(l) for l in lines if RUNS.match(l)), None)
    error = next((l[len("error: "):] for l in lines if l.startswith("error: ")), None)
    return runs, error


def unseen(build, cell):
    path = os.path.join(build, "unseen", f"{cell}.md")
    if not os.path.exists(path):
        return {}
    found = {}
    with open(path) as handle:
        for line in handle:
            match = WORST.match(line.strip())
            if match and match.group("title") not in found:
                found[match.group("title")] = match.groupdict()
    return found


def signoff_items(report):
    with open(report) as handle:
        data = json.load(handle)
    by_cell = collections.defaultdict(lambda: collections.Counter())
    failed = collections.defaultdict(list)
    for check in ("logic", "liberty", "arcs"):
        for item in data["checks"].get(check, {}).get("items", []):
            cell = item["name"].split("/")[0]
            by_cell[cell][item["status"]] += 1
            if item["status"] != "pass":
                failed[cell].append(f"{item['name']}: {item['text']}")
    return data, by_cell, failed


def main():
    parser = argparse.ArgumentParser(description="the report of scripts/sequential_kit.sh and its sign-off")
    parser.add_argument("build")
    parser.add_argument("signoff_report", help="build/signoff/acsent_sequential_kit/report.json")
    parser.add_argument("--command", required=True, help="the command line that ran the cells, as it is to be cited")
    parser.add_argument("--not-run", nargs="*", default=[], help="cells of the list that the run did not reach")
    args = parser.parse_args()
    summary = read_summary(args.build)
    data, by_cell, failed = signoff_items(args.signoff_report)
    commits = sorted({row["commit"] or "unknown" for row in summary})
    lines = ["# Flip-flops and latches of the R file, characterised once outside CI", "",
             f"Made by `{args.command}`, at commit{'s' if len(commits) > 1 else ''} {', '.join(commits)} (each "
             "cell's below), one library a cell, with its unseen points, then `signoff run "
             "signoff/acsent_sequential_kit.toml` on every library written, at verdict "
             f"{data['verdict']}. Written by scripts/sequential_kit_report.py from the run's logs and signoff's "
             "report.json.", "",
             "| cell | outcome | grid | constraint groups | runs | wall s | unseen constraints, worst | unseen delays, "
             "worst | signoff items passed | commit |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in summary:
        cell = row["cell"]
        full = f"{cell}_ASAP7_75t_R"
        runs, error = cell_log(args.build, cell)
        found = unseen(args.build, cell)
        if row["lib"] != "0":
            # acsent's own refusals are AcsentError; anything else stopped a run
            outcome = (f"not written: {error}" if error.startswith("SimulationError") else f"refused: {error}") \
                if error else "failed with no error line"
            lines.append(f"| {cell} | {outcome} | - | - | - | {row['seconds']} | - | - | - | {row['commit']} |")
            continue
        constraint = found.get("Constraints")
        delay = found.get("Delays") or found.get("Clock to output")
        text = lambda worst: f"{worst['error']} ps ({worst['verdict']})" if worst else "not run"
        counts = by_cell.get(full, {})
        passed = f"{counts.get('pass', 0)} of {sum(counts.values())}" if counts else "not judged"
        lines.append(f"| {cell} | written | {runs['rows']} by {runs['columns']} | {runs['groups']} | {runs['runs']} | "
                     f"{row['seconds']} | {text(constraint)} | {text(delay)} | {passed} | {row['commit']} |")
    if args.not_run:
        lines += ["", f"Not run: {', '.join(args.not_run)}."]
    reference = data["checks"].get("reference", {})
    for item in reference.get("items", []):
        lines += ["", f"Kit median of the written delay and slew tables (signoff's reference check): {item['text']}."]
    for note in reference.get("notes", []):
        lines.append(f"signoff notes: {note}.")
    misses = [(cell, text) for cell, texts in sorted(failed.items()) for text in texts]
    lines += ["", "## Items that signoff failed", ""]
    lines += [f"- {text}" for _, text in misses] or ["None."]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
