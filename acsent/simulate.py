import os
import string
from dataclasses import dataclass

from acsent import measure
from acsent.errors import AcsentError, SimulationError
from acsent.logic import HIGH, LOW
from acsent.measure import FEMTO, PICO

DECKS = os.path.join(os.path.dirname(__file__), "decks")
SESSION_OPTIONS = ("set num_threads=1",)
# truncation-error control, tighter than ngspice's defaults (reltol=1e-3, trtol=7), lets the step grow where nothing
# moves; the cap of measure.STEPS_PER_TRANSITION still bounds it (reports/step_control_tt.md)
TOLERANCES = "reltol=1e-4 trtol=0.2"


@dataclass
class Corner:
    name: str = "tt"
    process: str = "TT"
    vdd: float = 0.7
    temp: float = 25.0

    @property
    def models(self):
        return os.path.join(pdk_root(), "asap7", "models", "ngspice", f"7nm_{self.process}.pm")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AcsentError("PDK_ROOT is not set")
    return root


def osdi_path():
    return os.path.join(pdk_root(), "asap7", "models", "osdi", "bsimcmg.osdi")


def template(name):
    with open(os.path.join(DECKS, name)) as handle:
        return string.Template(handle.read())


@dataclass
class ArcDeck:
    """One circuit for one arc and side state. Every point of it is run by altering the pin source and load."""
    cell: str
    pin: str
    output: str
    when: str
    text: str
    drive_fins: int
    vdd: float
    initial_output: float
    other_loads: tuple = ()


def render_arc_deck(netlist_text, ports, logic, arc, state, corner, drive_fins, options=TOLERANCES):
    for path in (corner.models,):
        if not os.path.exists(path):
            raise AcsentError(f"{path}: model file not found")
    side_sources = "\n".join(
        f"v_{pin.lower()} {pin} 0 {corner.vdd if value else 0}" for pin, value in state.side.items())
    start = {**state.side, arc.pin: 0}
    values = logic.states[logic.index(start)]
    nodesets = []
    for stage in logic.stages:
        for net in stage.outputs:
            if net in ports or values[net] not in (LOW, HIGH):
                continue
            nodesets.append(f".nodeset v(xdut.{net})={corner.vdd if values[net] == HIGH else 0}")
    initial = values[arc.output]
    if initial not in (LOW, HIGH):
        raise AcsentError(f"{logic.cell}: {arc.output} is {initial} in the starting state of {arc.name} {state.when}")
    others = [output for output in logic.outputs if output != arc.output]
    other_loads = tuple(f"c_load_{output.lower()}" for output in others)
    text = template("arc.sp").substitute(
        cell=logic.cell, pin=arc.pin, output=arc.output, when=state.when or "always",
        models=corner.models, netlist=netlist_text, temp=f"{corner.temp:g}", options=options,
        vdd=f"{corner.vdd:g}", side_sources=side_sources or "* none", ports=" ".join(ports),
        nodesets="\n".join(nodesets) or "* none",
        other_loads="\n".join(f"{name} {output} 0 1f" for name, output in zip(other_loads, others)) or "* none")
    return ArcDeck(logic.cell, arc.pin, arc.output, state.when, text, drive_fins,
                   corner.vdd, corner.vdd if initial == HIGH else 0.0, other_loads)


def output_drive_fins(logic, output):
    for stage in logic.stages:
        if output in stage.outputs:
            devices = stage.pull_down + stage.pull_up
            return min(d.fins for d in devices)
    raise AcsentError(f"{logic.cell}: no stage drives {output}")


class ArcBench:
    """Runs points of one loaded ArcDeck in a session."""

    def __init__(self, session, deck, thresholds):
        self.session = session
        self.deck = deck
        self.thresholds = thresholds
        session.load_osdi(osdi_path())
        session.load_circuit(deck.text)

    def run(self, slew_ps, load_ff, ramp_steps=None, transitions_ps=None):
        """Figures of one point. With ramp_steps, the step is also capped at the full input ramp over that count.
        transitions_ps, the shorter and longer output transition of an earlier run at this point, replace the
        first guess."""
        if slew_ps <= 0 or load_ff <= 0:
            raise AcsentError(f"slew {slew_ps} ps and load {load_ff} fF must be positive")
        slew, load = slew_ps * PICO, load_ff * FEMTO
        ramp = measure.ramp_points(measure.START, slew, self.deck.vdd, True, self.thresholds)
        limit = (ramp[1][0] - ramp[0][0]) / ramp_steps if ramp_steps else float("inf")
        if transitions_ps:
            shorter, longer = (t * PICO for t in transitions_ps)
        else:
            shorter = longer = measure.transition_estimate(slew, load, self.deck.drive_fins)
        step = min(shorter / measure.STEPS_PER_TRANSITION, limit)
        wait = 8 * longer + 20 * PICO
        timepoints = 0
        timestep_failures = 0
        for attempt in range(measure.PASS_LIMIT):
            try:
                result = self._pass(slew, load, step, wait)
            except SimulationError as error:
                # BSIM-CMG through OSDI sometimes stalls on one step size; a finer cap is a fresh, full run
                if "timestep too small" not in str(error).lower():
                    raise
                timestep_failures += 1
                step /= 2
                continue
            timepoints += result["timepoints"]
            if not result["settled"]:
                wait *= 2
                continue
            shortest = min(result["rise"].transition, result["fall"].transition)
            if step > min(shortest / measure.ACCEPTED_STEPS, limit):
                step = min(shortest / measure.STEPS_PER_TRANSITION, limit)
                # the measured edges replace the first guess, which can be far too long for a multi-finger output
                wait = 8 * max(result["rise"].transition, result["fall"].transition) + 20 * PICO
                continue
            figures = self._figures(result, step, wait, timepoints, attempt + 1)
            figures["timestep_failures"] = timestep_failures
            return figures
        raise SimulationError(
            f"{self.deck.cell} {self.deck.pin}->{self.deck.output} {self.deck.when or 'always'} "
            f"at {slew_ps} ps, {load_ff} fF: no settled, step-converged run in {measure.PASS_LIMIT} passes")

    def _pass(self, slew, load, step, wait):
        vdd = self.deck.vdd
        rise = measure.ramp_points(measure.START, slew, vdd, True, self.thresholds)
        ramp = rise[1][0] - rise[0][0]
        second = rise[1][0] + wait
        stop = float(f"{second + ramp + wait:.6e}")
        corners = [(0.0, 0.0), *rise, (second, vdd), (second + ramp, 0.0)]
        session = self.session
        for name in ("c_load", *self.deck.other_loads):
            session.command(f"alter {name} {load:.6e}")
        session.command("alter @v_pin[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in corners) + " ]")
        pin, output = self.deck.pin.lower(), self.deck.output.lower()
        waves = session.transient(step, stop, [f"v({pin})", f"v({output})", "v_pin#branch"])
        time, pin_wave, out_wave = waves["time"], waves[f"v({pin})"], waves[f"v({output})"]
        current = waves["v_pin#branch"]
        start_value = self.deck.initial_output
        if not measure.settled(time, out_wave, 0.0, start_value, vdd):
            raise SimulationError(
                f"{self.deck.cell} {self.deck.when}: output starts at {out_wave[0]:.3f} V, not the {start_value} V rail")
        other = vdd - start_value
        first_rising = other > start_value
        result = {"timepoints": int(time.size)}
        result["settled"] = (measure.settled(time, out_wave, second, other, vdd)
                             and measure.settled(time, out_wave, stop, start_value, vdd))
        if not result["settled"]:
            return result
        edges = [
            measure.edge_figures(time, pin_wave, out_wave, current, (0.0, second), (rise[0][0], rise[1][0]), vdd, True,
                                 first_rising, self.thresholds),
            measure.edge_figures(time, pin_wave, out_wave, current, (second, stop), (second, second + ramp), vdd,
                                 False, not first_rising, self.thresholds),
        ]
        result["rise"] = next(e for e in edges if e.output_rising)
        result["fall"] = next(e for e in edges if not e.output_rising)
        result["edges"] = edges
        return result

    def _figures(self, result, step, wait, timepoints, passes):
        vdd = self.deck.vdd
        rise, fall = result["rise"], result["fall"]
        by_input = {e.input_rising: e for e in result["edges"]}
        return {
            "cell_rise": rise.delay / PICO,
            "cell_fall": fall.delay / PICO,
            "rise_transition": rise.transition / PICO,
            "fall_transition": fall.transition / PICO,
            "rise_capacitance": by_input[True].charge / vdd / FEMTO,
            "fall_capacitance": by_input[False].charge / vdd / FEMTO,
            "step_ps": step / PICO,
            "wait_ps": wait / PICO,
            "timepoints": timepoints,
            "passes": passes,
        }

