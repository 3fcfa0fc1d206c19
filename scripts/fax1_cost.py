import time

from acsent import characterise, simulate
from acsent.measure import Thresholds
from acsent.ngspice import Session
from acsent.tools import commit

SLEWS = (5, 10, 20, 40, 80, 160, 320)
LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)


def main():
    session = Session()
    # the deck loads CON with the same capacitance as SN
    deck = characterise.state_deck("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 1}, simulate.Corner())
    bench = simulate.ArcBench(session, deck, Thresholds())
    started = time.process_time()
    timepoints = 0
    for slew in SLEWS:
        for load in LOADS:
            timepoints += bench.run(slew, load)["timepoints"]
    seconds = time.process_time() - started
    points = len(SLEWS) * len(LOADS)
    print(f"Made by `python scripts/fax1_cost.py` at commit {commit()}.")
    print()
    print("FAx1_ASAP7_75t_R A to SN with B=1 and CI=1, both outputs loaded alike, on the kit's 7 by 7 grid, "
          "one ngspice thread, with the step control of characterisation.")
    print()
    print("| points | timepoints | CPU (s) | CPU a point (s) | CPU a timepoint (ms) |")
    print("|---|---|---|---|---|")
    print(f"| {points} | {timepoints} | {seconds:.1f} | {seconds / points:.2f} | {1000 * seconds / timepoints:.2f} |")


if __name__ == "__main__":
    main()
