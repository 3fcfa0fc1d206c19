import argparse
import json

from acsent import grid
from acsent.characterise import CELLS, CHECK_SHARE, REFINE_SHARE, Characteriser, corner_thresholds, grid_requests
from acsent.grid import ARC_PERCENT, ARC_PICOSECONDS, TABLES
from acsent.simulate import Corner
from acsent.tools import commit


def study(flavour, workers, build):
    """Every check point of every written arc on the kit's grid, with its prediction and its direct run."""
    corner = Corner()
    characteriser = Characteriser(corner, workers, build, progress=False)
    characteriser.thresholds = corner_thresholds(flavour, corner)
    models = []
    for base in CELLS:
        if base == "FAx1":
            continue
        _, cell_models = characteriser.prepare(f"{base}_ASAP7_75t_{flavour}")
        models += [model for model in cell_models if not model.arc.from_output]
    characteriser.run_points(grid_requests(models))

    # predictions over the full bound, then a direct run at every check point of every state
    requests = []
    for model in models:
        tables = [model.table(k, name) for k in range(len(model.decks)) for name in TABLES]
        model.checks = grid.predicted_errors(model.slews, model.loads, tables, ARC_PERCENT, ARC_PICOSECONDS)
        requests += [(model, k, point) for k in range(len(model.decks)) for point, _, _ in model.checks]
    characteriser.run_points(requests)

    rows = []
    for model in models:
        last_slew, last_load = len(model.slews) - 2, len(model.loads) - 2
        for point, where, predicted in model.checks:
            actual = 0.0
            for k in range(len(model.decks)):
                direct = model.results[k][point]
                for name in TABLES:
                    estimate = grid.bilinear(model.slews, model.loads, model.table(k, name), *point)
                    allowed = grid.allowed_error(direct[name], ARC_PERCENT, ARC_PICOSECONDS)
                    actual = max(actual, abs(estimate - direct[name]) / allowed)
            last = (where[0] in ("slew", "both") and where[1] == last_slew) or \
                (where[0] == "load" and where[1] == last_load) or (where[0] == "both" and where[2] == last_load)
            rows.append({"cell": model.decks[0].cell, "arc": model.arc.name, "slew": point[0], "load": point[1],
                         "last": last, "predicted": predicted, "actual": actual})
    return rows


def summary(flavour, rows):
    def count(test):
        return sum(1 for row in rows if test(row))
    misses = [row for row in rows if row["actual"] > REFINE_SHARE]
    skipped_before = [row for row in rows if not row["last"] and row["predicted"] <= CHECK_SHARE]
    skipped_now = [row for row in rows if row["predicted"] <= CHECK_SHARE]
    return [flavour, len(rows), count(lambda row: row["last"] or row["predicted"] > CHECK_SHARE),
            count(lambda row: row["predicted"] > CHECK_SHARE), len(misses),
            sum(1 for row in misses if row["last"]),
            f"{min(row['predicted'] for row in misses):.2f}" if misses else "-",
            f"{max(row['actual'] for row in skipped_before):.2f}", f"{max(row['actual'] for row in skipped_now):.2f}"]


def main():
    parser = argparse.ArgumentParser(description="check points of the kit's grid: prediction against direct runs")
    parser.add_argument("--flavours", nargs="+", default=["R", "L", "SL"])
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", default="build")
    parser.add_argument("--rows", help="JSON file for every check point's figures")
    args = parser.parse_args()
    found = {flavour: study(flavour, args.workers, args.build) for flavour in args.flavours}
    if args.rows:
        with open(args.rows, "w") as handle:
            json.dump(found, handle, indent=1)

    print("# Check points on the kit's grid at TT")
    print()
    print(f"Made by `python scripts/check_points_study.py --flavours {' '.join(args.flavours)}` at commit {commit()}.")
    print()
    print("Every candidate check point (interval midpoints in each axis and cell centres, 120 on a 7 by 7 grid) of "
          "every arc written to Liberty, FAx1 aside, is run directly in every state of the arc on the kit's own grid, "
          "before any refinement. The prediction is the curvature estimate of acsent/grid.py over the full arc "
          f"bound ({ARC_PERCENT:g} % or {ARC_PICOSECONDS:g} ps), the worst over the arc's tables and states, and the "
          "error is the worst of bilinear interpolation against the direct run over the same tables and states, "
          f"over the same bound. A point is run when its prediction exceeds {CHECK_SHARE:g} of the bound, and a "
          f"direct run that misses by more than {REFINE_SHARE:g} of it splits the interval. Before, every point in the "
          "last interval of either axis was run whatever its prediction.")
    print()
    print("| flavour | check points | run before | run now | misses over half the bound | of them in a last "
          "interval | least prediction of a miss | worst error skipped before | worst error skipped now |")
    print("|---|---|---|---|---|---|---|---|---|")
    for flavour, rows in found.items():
        print("| " + " | ".join(str(value) for value in summary(flavour, rows)) + " |")


if __name__ == "__main__":
    main()
