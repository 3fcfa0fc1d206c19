import time

from acsent import measure
from acsent.characterise import state_deck
from acsent.measure import Thresholds
from acsent.ngspice import Session
from acsent.simulate import ArcBench, Corner
from acsent.tools import commit

CASES = (
    ("OAI22xp5_ASAP7_75t_R", "A1", "Y", {"A2": 0, "B1": 1, "B2": 1},
     ((5, 0.36), (320, 0.36), (5, 23.04), (320, 23.04), (40, 2.88))),
    ("BUFx8_ASAP7_75t_R", "A", "Y", {}, ((5, 5.76), (320, 5.76), (5, 368.64), (320, 368.64), (40, 46.08))),
    ("XNOR2xp5_ASAP7_75t_SL", "A", "Y", {"B": 1}, ((5, 0.72), (320, 0.72), (5, 46.08), (320, 46.08), (40, 2.88))),
    ("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 1}, ((5, 0.72), (320, 0.72), (5, 46.08), (320, 46.08), (80, 5.76))),
)
# (name, deck options, steps per shorter output transition); a run is repeated while its step is over 1.25 times
# the cap that its measured transition sets
SETTINGS = (
    ("as built", "", 40),
    ("truncation error, trtol=1, cap 1/10", "reltol=1e-4 trtol=1", 10),
    ("truncation error, trtol=0.2, cap 1/5", "reltol=1e-4 trtol=0.2", 5),
    ("reference, a tenth of the built cap", "", 400),
)
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
CAPACITANCES = ("rise_capacitance", "fall_capacitance")


def worst_percent(results, reference, names):
    return max(abs(a[n] - b[n]) / abs(b[n]) * 100 for a, b in zip(results, reference) for n in names)


def main():
    session = Session()
    print(f"Made by `python scripts/step_probe.py` at commit {commit()}.")
    print()
    print("Each setting runs the same five points of one arc and state (the corners and the middle of the kit's grid), "
          "one ngspice thread, the header thresholds left at their defaults. The errors are the worst over the points "
          "against the reference setting, whose cap is a tenth of the built one. CPU is the process time of the "
          "setting's runs. Capacitance is the charge over the input ramp. Characterisation takes it only at the "
          "second slew (10 ps) and the first load, which is none of these points; at 5 ps and a large load the built "
          "cap leaves the ramp a few timepoints, and its charge is far from the reference.")
    print()
    print("| cell | setting | points | timepoints | CPU (s) | delay (%) | transition (%) | capacitance (%) |")
    print("|---|---|---|---|---|---|---|---|")
    for cell, pin, output, side, points in CASES:
        results = {}
        rows = []
        for name, options, steps in SETTINGS:
            deck = state_deck(cell, pin, output, side, Corner(), options=options)
            bench = ArcBench(session, deck, Thresholds())
            # module constants, set here only for this probe
            measure.STEPS_PER_TRANSITION, measure.ACCEPTED_STEPS = steps, steps * 0.8
            started = time.process_time()
            results[name] = [bench.run(slew, load) for slew, load in points]
            seconds = time.process_time() - started
            session.remove_circuit()
            rows.append((name, sum(r["timepoints"] for r in results[name]), seconds))
        reference = results[SETTINGS[-1][0]]
        for name, timepoints, seconds in rows:
            figures = results[name]
            print(f"| {cell} | {name} | {len(points)} | {timepoints} | {seconds:.1f} | "
                  f"{worst_percent(figures, reference, DELAYS):.3f} | "
                  f"{worst_percent(figures, reference, TRANSITIONS):.3f} | "
                  f"{worst_percent(figures, reference, CAPACITANCES):.2f} |")


if __name__ == "__main__":
    main()
