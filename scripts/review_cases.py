import subprocess
import sys

from acsent import characterise, simulate
from acsent.measure import Thresholds
from acsent.ngspice import Session

SLEW_PS = 20.0
LOAD_FF = 2.88


def run(session, cell, pin, output, side, extra=""):
    deck = characterise.state_deck(cell, pin, output, side, simulate.Corner())
    if extra:
        deck.text = deck.text.replace("c_load", extra + "\nc_load", 1)
    bench = simulate.ArcBench(session, deck, Thresholds())
    figures = bench.run(SLEW_PS, LOAD_FF)
    session.remove_circuit()
    return figures


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    session = Session()
    print(f"Made by `python scripts/review_cases.py` at commit {commit}. TT, {SLEW_PS:g} ps input slew, "
          f"{LOAD_FF:g} fF on the timed output.")
    print()
    print("Case 1, FAx1 A to SN with B=1 and CI=0 (A rising, CON falling, SN rising), against the load on CON.")
    print()
    print("| CON load (fF) | A to SN, SN rising (ps) | A to SN, SN falling (ps) |")
    print("|---|---|---|")
    for load in (0.0, 11.52, 46.08):
        extra = f"c_con CON 0 {load:g}f" if load else ""
        figures = run(session, "FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 0}, extra)
        print(f"| {load:g} | {figures['cell_rise']:.2f} | {figures['cell_fall']:.2f} |")
    print()
    print("Case 2, XNOR2xp5 A to Y, Y falling in each state. The non_unate default group takes the slower value for both input edges.")
    print()
    print("| state | input edge for Y falling | cell_fall (ps) |")
    print("|---|---|---|")
    for side, edge in (({"B": 0}, "A rising"), ({"B": 1}, "A falling")):
        figures = run(session, "XNOR2xp5_ASAP7_75t_R", "A", "Y", side)
        print(f"| B={side['B']} | {edge} | {figures['cell_fall']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
