from acsent import characterise, measure, simulate
from acsent.measure import Thresholds
from acsent.ngspice import Session
from acsent.tools import commit

CASES = (
    ("BUFx8_ASAP7_75t_R", "A", "Y", {}, (10.0, 5.76)),
    ("FAx1_ASAP7_75t_R", "A", "SN", {"B": 1, "CI": 0}, (10.0, 0.72)),
    ("OAI22xp5_ASAP7_75t_R", "A1", "Y", {"A2": 0, "B1": 1, "B2": 1}, (10.0, 0.36)),
    ("OAI22xp5_ASAP7_75t_R", "A1", "Y", {"A2": 0, "B1": 1, "B2": 1}, (320.0, 23.04)),
)
FINE_STEPS = 100


def main():
    session = Session()
    print(f"Made by `python scripts/charge_probe.py` at commit {commit()}.")
    print()
    print("Pin charge over the input ramp, divided by VDD, from the integrator in the deck: a grid run under the "
          f"step control of characterisation against a run whose cap is 1/{FINE_STEPS} of the shorter output "
          "transition. One ngspice thread, header thresholds at their defaults.")
    print()
    print("| cell | pin | state | slew (ps) | load (fF) | step (ps) | fine step (ps) | rise (fF) | fine rise (fF) "
          "| fall (fF) | fine fall (fF) | largest difference (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for cell, pin, output, side, point in CASES:
        bench = simulate.ArcBench(session, characterise.state_deck(cell, pin, output, side, simulate.Corner()),
                                  Thresholds())
        grid_run = bench.run(*point)
        steps, accepted = measure.STEPS_PER_TRANSITION, measure.ACCEPTED_STEPS
        measure.STEPS_PER_TRANSITION, measure.ACCEPTED_STEPS = FINE_STEPS, FINE_STEPS * 4 // 5
        try:
            fine = bench.run(*point)
        finally:
            measure.STEPS_PER_TRANSITION, measure.ACCEPTED_STEPS = steps, accepted
        session.remove_circuit()
        names = ("rise_capacitance", "fall_capacitance")
        largest = max(abs(grid_run[n] - fine[n]) / fine[n] * 100 for n in names)
        state = " ".join(f"{p}={v}" for p, v in side.items()) or "none"
        print(f"| {cell} | {pin} | {state} | {point[0]:g} | {point[1]:g} | {grid_run['step_ps']:.3f} | "
              f"{fine['step_ps']:.3f} | {grid_run[names[0]]:.4f} | {fine[names[0]]:.4f} | {grid_run[names[1]]:.4f} | "
              f"{fine[names[1]]:.4f} | {largest:.3f} |")


if __name__ == "__main__":
    main()
