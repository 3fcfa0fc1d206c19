import argparse
import re

ROW = re.compile(r"\| (\S+_ASAP7_75t_\S+) \| (\d+) \| (\d+) \| (\d+) \|")


def read_before(path):
    """`acsent bench` rows of single cells, each followed by the line 'BASE cpu USER SYSTEM' of /usr/bin/time."""
    lines = open(path).read().splitlines()
    before = {}
    for index, line in enumerate(lines):
        match = ROW.match(line)
        if not match:
            continue
        cell = match.group(1)
        base = cell.split("_")[0]
        timing = next((l.split() for l in lines[index + 1:] if l.startswith(f"{base} cpu ")), None)
        if timing is None:
            raise SystemExit(f"{path}: no CPU line for {cell}")
        before[cell] = (int(match.group(3)), int(match.group(4)), float(timing[2]) + float(timing[3]))
    return before


def read_after(path):
    """Rows of `acsent bench` with its CPU column, and its first line."""
    lines = open(path).read().splitlines()
    after = {}
    for line in lines:
        match = re.match(r"\| (\S+_ASAP7_75t_\S+) \| (\d+) \| (\d+) \| (\d+) \| \d+ \| ([\d.]+) \| [\d.]+ \|", line)
        if match:
            after[match.group(1)] = (int(match.group(3)), int(match.group(4)), float(match.group(5)))
    return lines[0], after


def main():
    parser = argparse.ArgumentParser(description="bench before and after, side by side")
    parser.add_argument("--before", required=True, help="cell-by-cell `acsent bench` output with /usr/bin/time lines")
    parser.add_argument("--before-commit", required=True)
    parser.add_argument("--after", required=True, help="output of `acsent bench` with its CPU column")
    args = parser.parse_args()
    before = read_before(args.before)
    head, after = read_after(args.after)
    missing = sorted(set(before) - set(after))
    if missing or not after:
        raise SystemExit(f"cells run before and not after: {', '.join(missing) or 'none at all'}")
    new_cells = [cell for cell in after if cell not in before]
    out = [head.replace("Made by", "After: made by"),
           f"Before: made by `acsent bench --workers 2 --cold --flavour R CELL` at commit {args.before_commit}, one "
           "cell a process, under `/usr/bin/time`. This table is made by `python scripts/bench_report.py` from the two "
           "outputs.", "",
           "Each ran from an empty cache pinned to two cores of an eight-core machine, before cell by cell and after "
           "for all cells in one process; they ran at different times, and this machine's CPU time varies by up to a "
           "quarter between runs, so timepoints compare better than CPU seconds. Before, the step cap was 1/40 of the output transition under ngspice's default truncation tolerances; "
           "after, truncation-error control (reltol=1e-4, trtol=0.2) under a cap of 1/5, one run for every output "
           "that a stimulus switches, and pin charge integrated in the grid run. Points count the runs of the grid, "
           "refinement and check points of every stimulus (and before, of every arc-state), and timepoints every "
           "transient timepoint of every run. A cell that was not characterised before has no before columns and "
           "stays out of the totals that compare the two. CPU before is user and system "
           "time of the whole process tree from `/usr/bin/time`, which also counts the main process (netlist reading, "
           "refinement and Liberty writing); CPU after is user and system time of the worker processes alone, so the "
           "CPU ratio leans a few seconds a cell in favour of after.", "",
           "| cell | points before | points after | timepoints before | timepoints after | timepoints a point before | "
           "timepoints a point after | CPU before (s) | CPU after (s) | CPU after / before |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    totals = [0] * 6
    for cell in new_cells:
        new = after[cell]
        out.append(f"| {cell} | - | {new[0]} | - | {new[1]} | - | {new[1] / new[0]:.0f} | - | {new[2]:.1f} | - |")
    for cell in (c for c in after if c in before):
        old, new = before[cell], after[cell]
        out.append(f"| {cell} | {old[0]} | {new[0]} | {old[1]} | {new[1]} | {old[1] / old[0]:.0f} | "
                   f"{new[1] / new[0]:.0f} | {old[2]:.1f} | {new[2]:.1f} | {new[2] / old[2]:.2f} |")
        for index, value in enumerate((old[0], new[0], old[1], new[1], old[2], new[2])):
            totals[index] += value
    out.append(f"| all but {', '.join(new_cells) or 'none'} | {totals[0]} | {totals[1]} | {totals[2]} | {totals[3]} | {totals[2] / totals[0]:.0f} | "
               f"{totals[3] / totals[1]:.0f} | {totals[4]:.1f} | {totals[5]:.1f} | {totals[5] / totals[4]:.2f} |")
    everything = sum(value[2] for value in after.values())
    out += ["", f"CPU in total: {totals[4] / 60:.1f} CPU-minutes before, {totals[5] / 60:.1f} after, for the cells of "
                f"the R flavour run both times, and {everything / 60:.1f} after for all {len(after)} cells. Three "
                f"flavours at this rate take about {3 * everything / 60:.0f} CPU-minutes, against the target of 60 for "
                "cold characterisation of all 24 pairs (doc/design_review.rst, DR14)."]
    print("\n".join(out))


if __name__ == "__main__":
    main()
