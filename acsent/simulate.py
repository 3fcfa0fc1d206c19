import os
import string
from dataclasses import dataclass

from acsent import measure
from acsent.errors import AcsentError, SimulationError
from acsent.logic import HIGH, LOW, evaluate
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
    """One circuit for one stimulus: a pin and a side state. Every point of it is run by altering the pin source and
    the loads. The circuit names no output of its own, so arcs that share the stimulus share the deck and its runs;
    output is the arc's own, and outputs every output that the stimulus switches, each measured in the same run."""
    cell: str
    pin: str
    output: str
    when: str
    text: str
    drive_fins: int
    vdd: float
    outputs: tuple
    initial: dict
    loaded: tuple

    @property
    def loads(self):
        return tuple(load_name(output) for output in self.loaded)


def load_name(output):
    return f"c_load_{output.lower()}"


def stimulus_values(logic, pin, side, level):
    """Net values with the pin at level: an input pin is assigned, an output port is forced over its own stage."""
    if pin in logic.inputs:
        return evaluate(logic.stages, logic.inputs, {**side, pin: level})
    return evaluate(logic.stages, logic.inputs, side, {pin: HIGH if level else LOW})


def render_arc_deck(netlist_text, ports, logic, arc, state, corner, options=TOLERANCES):
    for path in (corner.models,):
        if not os.path.exists(path):
            raise AcsentError(f"{path}: model file not found")
    side_sources = "\n".join(
        f"v_{pin.lower()} {pin} 0 {corner.vdd if value else 0}" for pin, value in state.side.items())
    low = stimulus_values(logic, arc.pin, state.side, 0)
    high = stimulus_values(logic, arc.pin, state.side, 1)
    nodesets = []
    for stage in logic.stages:
        for net in stage.outputs:
            if net == arc.pin or low[net] not in (LOW, HIGH):
                continue
            node = net if net in ports else f"xdut.{net}"
            nodesets.append(f".nodeset v({node})={corner.vdd if low[net] == HIGH else 0}")
    outputs = tuple(o for o in logic.outputs if o != arc.pin and {low[o], high[o]} == {LOW, HIGH})
    if arc.output not in outputs:
        raise AcsentError(f"{logic.cell}: {arc.output} does not switch with {arc.pin} in {state.when or 'its state'}")
    # an output port that is the stimulus is held by its source, so it carries no load
    loaded = tuple(o for o in logic.outputs if o != arc.pin)
    text = template("arc.sp").substitute(
        cell=logic.cell, pin=arc.pin, when=state.when or "always",
        models=corner.models, netlist=netlist_text, temp=f"{corner.temp:g}", options=options,
        vdd=f"{corner.vdd:g}", side_sources=side_sources or "* none", ports=" ".join(ports),
        nodesets="\n".join(nodesets) or "* none",
        loads="\n".join(f"{load_name(output)} {output} 0 1f" for output in loaded))
    initial = {o: corner.vdd if low[o] == HIGH else 0.0 for o in outputs}
    # the first guess of the step follows the weakest stage among the outputs measured
    fins = min(output_drive_fins(logic, o) for o in outputs)
    return ArcDeck(logic.cell, arc.pin, arc.output, state.when, text, fins, corner.vdd, outputs, initial, loaded)


def settled_text(text, voltages):
    """The deck with its switch-level nodesets replaced by the operating point's node voltages. Each point of a deck
    starts from the same DC state, and Newton's method from the switch-level nodesets alone can take a thousand
    iterations and gmin stepping (FAx1), about a fifth of a point's time."""
    lines = [line for line in text.split("\n") if not line.lower().startswith(".nodeset")]
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    nodesets = [f".nodeset v({name})={value:.9g}" for name, value in sorted(voltages.items())]
    return "\n".join(lines[:end] + nodesets + lines[end:])


def output_drive_fins(logic, output):
    for stage in logic.stages:
        if output in stage.outputs:
            devices = stage.pull_down + stage.pull_up
            return min(d.fins for d in devices)
    raise AcsentError(f"{logic.cell}: no stage drives {output}")


class ArcBench:
    """Runs points of one loaded ArcDeck in a session. settled, the deck's text with its operating point as nodesets
    (settled_text), is loaded in place of the deck when given."""

    def __init__(self, session, deck, thresholds, settled=None):
        self.session = session
        self.deck = deck
        self.thresholds = thresholds
        self.settled = settled
        session.load_osdi(osdi_path())
        session.load_circuit(settled or deck.text)

    def settle(self):
        """Reload the deck with a nodeset on every node at its operating point, so that the operating point of each
        later run starts from its own solution. Returns the text loaded."""
        if self.settled is None:
            # a fresh copy of the circuit, because the probes that a run saves would be the only vectors of the op
            self.session.remove_circuit()
            self.session.load_circuit(self.deck.text)
            try:
                voltages = self.session.operating_point()
            except SimulationError:
                # the deck stays as rendered, and its runs report the failure with the point named
                self.settled = self.deck.text
                return self.settled
            self.settled = settled_text(self.deck.text, voltages)
            self.session.remove_circuit()
            self.session.load_circuit(self.settled)
        return self.settled

    def run(self, slew_ps, load_ff, extra_ff=None):
        """Figures of one point. extra_ff, output to fF, adds load to named outputs above the common load."""
        extra_ff = extra_ff or {}
        for output in extra_ff:
            if output not in self.deck.loaded:
                raise AcsentError(f"{self.deck.cell}: {output} carries no load in this deck")
        if slew_ps <= 0 or load_ff <= 0:
            raise AcsentError(f"slew {slew_ps} ps and load {load_ff} fF must be positive")
        slew, load = slew_ps * PICO, load_ff * FEMTO
        guess = measure.transition_estimate(slew, load, self.deck.drive_fins)
        step = guess / measure.STEPS_PER_TRANSITION
        wait = 8 * guess + 20 * PICO
        timepoints = 0
        timestep_failures = 0
        for attempt in range(measure.PASS_LIMIT):
            try:
                result = self._pass(slew, load, step, wait, extra_ff)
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
            transitions = [e.transition for edges in result["outputs"].values() for e in edges]
            if step > min(transitions) / measure.ACCEPTED_STEPS:
                step = min(transitions) / measure.STEPS_PER_TRANSITION
                # the measured edges replace the first guess, which can be far too long for a multi-finger output
                wait = 8 * max(transitions) + 20 * PICO
                continue
            figures = self._figures(result, step, wait, timepoints, attempt + 1)
            figures["timestep_failures"] = timestep_failures
            return figures
        raise SimulationError(
            f"{self.deck.cell} {self.deck.pin}->{self.deck.output} {self.deck.when or 'always'} "
            f"at {slew_ps} ps, {load_ff} fF: no settled, step-converged run in {measure.PASS_LIMIT} passes")

    def _pass(self, slew, load, step, wait, extra_ff=None):
        vdd = self.deck.vdd
        rise = measure.ramp_points(measure.START, slew, vdd, True, self.thresholds)
        ramp = rise[1][0] - rise[0][0]
        second = rise[1][0] + wait
        stop = float(f"{second + ramp + wait:.6e}")
        corners = [(0.0, 0.0), *rise, (second, vdd), (second + ramp, 0.0)]
        session = self.session
        for output in self.deck.loaded:
            value = load + (extra_ff or {}).get(output, 0.0) * FEMTO
            session.command(f"alter {load_name(output)} {value:.6e}")
        session.command("alter @v_pin[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in corners) + " ]")
        pin = self.deck.pin.lower()
        probes = [f"v({output.lower()})" for output in self.deck.outputs]
        waves = session.transient(step, stop, [f"v({pin})", *probes, "v(q_charge)", "v(q_supply)"])
        time, pin_wave, charge = waves["time"], waves[f"v({pin})"], waves["v(q_charge)"] * FEMTO
        result = {"timepoints": int(time.size), "settled": True, "outputs": {}}
        for output, probe in zip(self.deck.outputs, probes):
            out_wave = waves[probe]
            start_value = self.deck.initial[output]
            if not measure.settled(time, out_wave, 0.0, start_value, vdd):
                raise SimulationError(f"{self.deck.cell} {self.deck.when}: {output} starts at {out_wave[0]:.3f} V, "
                                      f"not the {start_value} V rail")
            other = vdd - start_value
            if not (measure.settled(time, out_wave, second, other, vdd)
                    and measure.settled(time, out_wave, stop, start_value, vdd)):
                result["settled"] = False
                continue
            first_rising = other > start_value
            result["outputs"][output] = [
                measure.edge_figures(time, pin_wave, out_wave, charge, (0.0, second), (rise[0][0], rise[1][0]),
                                     vdd, True, first_rising, self.thresholds),
                measure.edge_figures(time, pin_wave, out_wave, charge, (second, stop), (second, second + ramp),
                                     vdd, False, not first_rising, self.thresholds),
            ]
        if result["settled"]:
            result["energy"] = self._energies(waves, (0.0, second, stop), load, extra_ff, result["outputs"])
        return result

    def _energies(self, waves, bounds, load, extra_ff, edges):
        """Internal energy of the two edges in fJ. The charge put on the load of every output that rises on an edge
        is taken out of that edge. The leakage taken out of both windows is the operating point's current, the
        integrator's starting level over its resistor, because the current at the end of a window still holds the
        tail of the output's edge; the other state's leakage differs by tens of picoamperes, a ten-thousandth of a
        femtojoule over a window."""
        vdd = self.deck.vdd
        time, integrator = waves["time"], waves["v(q_supply)"]
        leakage = measure.SUPPLY_FARADS * float(integrator[0]) / measure.SUPPLY_SECONDS
        energies = []
        for index, window in enumerate(zip(bounds, bounds[1:])):
            charged = sum(measure.load_charge(time, waves[f"v({o.lower()})"], window,
                                              load + (extra_ff or {}).get(o, 0.0) * FEMTO)
                          for o in self.deck.outputs if edges[o][index].output_rising)
            energies.append(measure.internal_energy(time, integrator, leakage, window, vdd, charged) / FEMTO)
        return energies

    def _figures(self, result, step, wait, timepoints, passes):
        """Figures of the deck's own output at the top level, and of every switched output under 'outputs'."""
        vdd = self.deck.vdd
        outputs = {}
        for output, edges in result["outputs"].items():
            rise = next(e for e in edges if e.output_rising)
            fall = next(e for e in edges if not e.output_rising)
            # each edge's energy is shared equally by the outputs that the run switches
            share = {e.output_rising: energy / len(result["outputs"]) for e, energy in zip(edges, result["energy"])}
            outputs[output] = {"cell_rise": rise.delay / PICO, "cell_fall": fall.delay / PICO,
                               "rise_transition": rise.transition / PICO, "fall_transition": fall.transition / PICO,
                               "rise_power": share[True], "fall_power": share[False]}
        # the pin charge is the same in every output's edges
        by_input = {e.input_rising: e for e in result["outputs"][self.deck.outputs[0]]}
        return {
            **outputs[self.deck.output],
            "outputs": outputs,
            "rise_capacitance": by_input[True].charge / vdd / FEMTO,
            "fall_capacitance": by_input[False].charge / vdd / FEMTO,
            "rise_edge_capacitance": by_input[True].edge_charge / vdd / FEMTO,
            "fall_edge_capacitance": by_input[False].edge_charge / vdd / FEMTO,
            "step_ps": step / PICO,
            "wait_ps": wait / PICO,
            "timepoints": timepoints,
            "passes": passes,
        }
