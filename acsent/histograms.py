import argparse
import csv
import os
import statistics
import sys

from acsent import plots
from acsent.errors import AcsentError
from acsent.netlist import FLAVOURS, split_cell_name
from acsent.tools import commit
from acsent.unseen import BINS, bin_counts, bin_labels, point_text, read_rows, verdict

# signoff's table of the written delays and slews against the kit's, by flavour through the cell name
REFERENCE = "build/signoff/acsent/models/reference.tt.csv"
LARGEST_MEDIANS = 3


def read_reference(path):
    """(cell, error in %) of every row of signoff's reference CSV: the written table entry (own_ps) against the
    kit's (kit_ps), as a share of the kit value's magnitude, since a delay is negative under a slow input ramp."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise AcsentError(f"{path}: {error}")
    if not rows:
        raise AcsentError(f"{path}: no rows")
    found = []
    for number, row in enumerate(rows, start=2):
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            if kit == 0:
                raise ValueError("kit value of 0 ps")
            found.append((row["cell"], 100 * (own - kit) / abs(kit)))
        except (KeyError, TypeError, ValueError) as error:
            raise AcsentError(f"{path}:{number}: not a reference row ({type(error).__name__}: {error})")
    return found


def by_flavour(pairs):
    grouped = {}
    for cell, error in pairs:
        grouped.setdefault(split_cell_name(cell)[1], []).append((cell, error))
    return grouped


def cell_medians(pairs):
    """Median |error| of each cell, largest first, ties by name."""
    cells = {}
    for cell, error in pairs:
        cells.setdefault(cell, []).append(abs(error))
    return sorted(((cell, statistics.median(errors)) for cell, errors in cells.items()), key=lambda c: (-c[1], c[0]))


def table(counts, edges=BINS):
    return ["| error | figures |", "|---|---|"] + [f"| {label} | {count} |" for label, count in
                                                  zip(bin_labels(edges), counts)]


def plot(unseen_counts, line_counts, kit_counts, path, title, caption):
    labels = [label.replace(" %", "").replace(" to ", "-").replace(" and over", "+") for label in bin_labels()]
    figure, panels = plots.pyplot().subplots(1, 3, figsize=(14, 3.8))
    for axes, counts, name in ((panels[0], unseen_counts, "tables against direct runs at unseen points"),
                               (panels[1], line_counts, "the line over its load range, same points"),
                               (panels[2], kit_counts, "tables against the kit's shipped tables")):
        axes.bar(range(len(counts)), counts)
        axes.set_xticks(range(len(counts)), labels, fontsize=7)
        axes.set_xlabel("|error| (%)")
        axes.set_ylabel("figures")
        axes.set_title(name, fontsize=9)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    plots.save(figure, path, caption)


def report(unseen_folder, reference, out_folder, command):
    made = commit()
    kit = by_flavour(read_reference(reference))
    lines = [f"# Unseen points and the kit's tables at TT", "",
             f"Made by `{command}` at commit {made}, from the rows that `acsent unseen` wrote under {unseen_folder} "
             f"and the reference table of `signoff run` ({reference}).", "",
             "The unseen histograms give the written tables against direct ngspice runs at random points off the grid "
             "(`acsent unseen`, bound 5 % or 2 ps). The line histograms give, at the same runs, each state's line "
             "delay = d0 + zeta * C over its load range (per-cell JSON, load_range), with d0 and zeta linear in slew "
             "between the two slew rows, at the points inside both rows' ranges (same bound). The kit histograms give every delay and slew that `signoff`'s "
             "reference check compared with the kit's shipped tables of the same corner. These are plain-netlist "
             "figures: the ASAP7 netlists carry no parasitics beyond the PM_ networks, which are simulated.", ""]
    every_kit = []
    for flavour in FLAVOURS:
        path = os.path.join(unseen_folder, f"{flavour}.json")
        data = read_rows(path)
        if data["flavour"] != flavour:
            raise AcsentError(f"{path}: holds the {data['flavour']} flavour")
        if flavour not in kit:
            raise AcsentError(f"{reference}: no row of the {flavour} flavour")
        rows, line_rows = data["rows"], data["line_rows"]
        unseen_counts = bin_counts([r["error_pct"] for r in rows])
        line_counts = bin_counts([r["error_pct"] for r in line_rows])
        worst, _ = verdict(rows)
        line_worst, _ = verdict(line_rows)
        kit_errors = [error for _, error in kit[flavour]]
        every_kit.extend(kit_errors)
        kit_counts = bin_counts(kit_errors)
        median = statistics.median(abs(e) for e in kit_errors)
        largest = cell_medians(kit[flavour])[:LARGEST_MEDIANS]
        picture = f"unseen_{flavour}_tt.png"
        plot(unseen_counts, line_counts, kit_counts, os.path.join(out_folder, picture), f"{flavour} flavour at TT",
             f"{command} at {made}")
        lines += [f"## {flavour}", "",
                  f"Unseen points: {len(rows)} figures, made by `{data['command']}` at commit {data['commit']}.", ""]
        lines += table(unseen_counts)
        lines += ["", f"Worst unseen point, as the largest share of its bound: {point_text(worst)}.", "",
                  f"The line at the same points: {len(line_rows)} figures inside both rows' ranges.", ""]
        lines += table(line_counts)
        lines += ["", f"Worst point of the line, as the largest share of its bound: {point_text(line_worst)}.", "",
                  f"Against the kit: {len(kit_errors)} figures, median |error| {median:.2f} %.", ""]
        lines += table(kit_counts)
        lines += ["", "Cells with the largest median |error| against the kit: "
                  + ", ".join(f"{cell} ({value:.2f} %)" for cell, value in largest) + ".", "",
                  f"![{flavour} histograms]({picture})", ""]
    lines += [f"Median |error| against the kit over all three flavours: "
              f"{statistics.median(abs(e) for e in every_kit):.2f} % of {len(every_kit)} figures."]
    with open(os.path.join(out_folder, "unseen_tt.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.histograms",
                                     description="error histograms per flavour: unseen points and the kit's tables")
    parser.add_argument("--unseen", default="build/unseen")
    parser.add_argument("--reference", default=REFERENCE)
    parser.add_argument("--out", default="reports")
    args = parser.parse_args(argv)
    command = f"python -m acsent.histograms --unseen {args.unseen} --reference {args.reference} --out {args.out}"
    try:
        os.makedirs(args.out, exist_ok=True)
        report(args.unseen, args.reference, args.out, command)
    except (AcsentError, OSError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    print(f"wrote {os.path.join(args.out, 'unseen_tt.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
