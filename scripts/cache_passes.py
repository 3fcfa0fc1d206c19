import argparse
import collections
import glob
import json
import os


def main():
    parser = argparse.ArgumentParser(description="runs a point took, over every transient point of a cache")
    parser.add_argument("cache", help="a build/cache folder")
    args = parser.parse_args()
    points, timepoints = collections.Counter(), collections.Counter()
    for path in glob.glob(os.path.join(args.cache, "*", "*.json")):
        with open(path) as handle:
            figures = json.load(handle)
        # device and cell DC sweeps share the cache and have no passes
        if "passes" not in figures or "timepoints" not in figures:
            continue
        points[int(figures["passes"])] += 1
        timepoints[int(figures["passes"])] += int(figures["timepoints"])
    if not points:
        raise SystemExit(f"{args.cache}: no transient point")
    total_points, total_timepoints = sum(points.values()), sum(timepoints.values())
    print(f"{total_points} points, {total_timepoints} timepoints, {total_timepoints / total_points:.0f} a point")
    print("| runs | points | share of points (%) | share of timepoints (%) |")
    print("|---|---|---|---|")
    for passes in sorted(points):
        print(f"| {passes} | {points[passes]} | {100 * points[passes] / total_points:.1f} | "
              f"{100 * timepoints[passes] / total_timepoints:.1f} |")


if __name__ == "__main__":
    main()
