import os
from dataclasses import dataclass

import numpy as np

from acsent import cache as results
from acsent import devices
from acsent.errors import AcsentError, SimulationError
from acsent.logic import HIGH, LOW, evaluate
from acsent.netlist import simulation_copy
from acsent.ngspice import library_path
from acsent.simulate import SESSION_OPTIONS, osdi_path, template

# The pin is stepped by 10 mV, then the step at the crossing is split until neither the output nor the switching
# net moves more than 1 mV across it, so the straight line between two points errs far below 1 mV.
COARSE_STEP = 0.01
REFINE_POINTS = 20
REFINE_PASSES = 6
RESOLUTION = 0.001

# the prediction is left out, so a change to it reuses every cached sweep
SOURCES = devices.SOURCES + ("netlist.py", "stages.py", "logic.py", "arcs.py", "reference.py", "decks/cell_dc.sp")


def end_states(logic, arc, state):
    """Net values with the related pin low and with it high."""
    if arc.from_output:
        return [evaluate(logic.stages, logic.inputs, state.side, {arc.pin: level}) for level in (LOW, HIGH)]
    return [logic.states[logic.index({**state.side, arc.pin: bit})] for bit in (0, 1)]


def find_crossing(sweep, output, switching):
    """The one point where output equals switching, linearly interpolated between sweep points.

    Returns the voltage there, the bracketing sweep values and the largest move of either curve across them.
    """
    arrays = [np.asarray(a, float) for a in (sweep, output, switching)]
    if any(a.ndim != 1 for a in arrays) or len({a.size for a in arrays}) != 1 or arrays[0].size < 2:
        raise SimulationError("a DC sweep needs two or more points with one output and switching value each")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise SimulationError("a DC sweep holds a value that is not a number")
    sweep, output, switching = arrays
    if np.any(np.diff(sweep) <= 0):
        raise SimulationError("the swept voltage must increase")
    difference = output - switching
    hits = [i for i in range(sweep.size - 1)
            if difference[i] == 0 or difference[i] * difference[i + 1] < 0]
    if difference[-1] == 0:
        hits.append(sweep.size - 1)
    if len(hits) != 1:
        raise SimulationError(f"the output meets the switching net {len(hits)} times in the sweep, not once")
    i = hits[0]
    if difference[i] == 0:
        return float(switching[i]), (float(sweep[i]), float(sweep[i])), 0.0
    share = difference[i] / (difference[i] - difference[i + 1])
    vm = switching[i] + share * (switching[i + 1] - switching[i])
    move = max(abs(output[i + 1] - output[i]), abs(switching[i + 1] - switching[i]))
    return float(vm), (float(sweep[i]), float(sweep[i + 1])), float(move)


@dataclass
class CellDeck:
    cell: str
    arc: str
    when: str
    text: str
    swept_probe: str
    output_probe: str
    switching_probe: str


def probe(net, ports):
    if net in ports:
        return f"v({net.lower()})"
    if "." in net:
        raise AcsentError(f"net {net} lies inside a parasitic subcircuit and cannot be probed")
    return f"v(xdut.{net.lower()})"


def render_cell_deck(cell_netlist, logic, arc, state, net, corner):
    if not os.path.exists(corner.models):
        raise AcsentError(f"{corner.models}: model file not found")
    ports = cell_netlist.ports
    before, _ = end_states(logic, arc, state)
    side_sources = "\n".join(
        f"v_{pin.lower()} {pin} 0 {corner.vdd if value else 0:g}" for pin, value in state.side.items())
    nodesets = [f".nodeset v(xdut.{n})={corner.vdd if before[n] == HIGH else 0:g}"
                for stage in logic.stages for n in stage.outputs
                if n not in ports and before[n] in (LOW, HIGH) and "." not in n]
    text = template("cell_dc.sp").substitute(
        cell=logic.cell, pin=arc.pin, output=arc.output, when=state.when or "always", models=corner.models,
        netlist=simulation_copy(cell_netlist), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        side_sources=side_sources or "* none", ports=" ".join(ports), nodesets="\n".join(nodesets) or "* none")
    return CellDeck(logic.cell, arc.name, state.when or "always", text, probe(arc.pin, ports),
                    probe(arc.output, ports), probe(net, ports))


class ReferenceBench:
    """DC sweeps of cells in a session, cached by deck."""

    def __init__(self, session, cache, corner):
        self.session = session
        self.cache = cache
        self.corner = corner
        self.source = results.source_hash(sources=SOURCES)
        self.sweeps = 0

    def measure(self, deck):
        point = {"coarse": COARSE_STEP, "refine": REFINE_POINTS, "passes": REFINE_PASSES, "resolution": RESOLUTION,
                 "output": deck.output_probe, "switching": deck.switching_probe}
        key = results.point_key(deck.text, point, SESSION_OPTIONS, [self.corner.models, osdi_path()],
                                library_path(), self.source)
        stored = self.cache.get(key)
        if stored is None:
            stored = self.run(deck)
            self.cache.put(key, stored)
        return stored

    def run(self, deck):
        self.session.load_osdi(osdi_path())
        name = f"{deck.cell} {deck.arc} {deck.when}"
        start, stop, step = 0.0, self.corner.vdd, COARSE_STEP
        for passes in range(1, REFINE_PASSES + 2):
            try:
                waves = devices.dc_sweep(self.session, deck.text, "v_sweep", start, stop, step, deck.swept_probe,
                                         [deck.output_probe, deck.switching_probe])
                self.sweeps += 1
                vm, (low, high), move = find_crossing(waves[deck.swept_probe], waves[deck.output_probe],
                                                      waves[deck.switching_probe])
            except SimulationError as error:
                raise SimulationError(f"DC sweep of {name} from {start:.6g} V to {stop:.6g} V: {error}")
            if move <= RESOLUTION:
                return {"vm": vm, "pin": 0.5 * (low + high), "passes": passes, "move": move}
            start, stop, step = low, high, (high - low) / REFINE_POINTS
        raise SimulationError(f"DC sweep of {name}: the curves still move {move * 1e3:.2f} mV across one step "
                              f"after {REFINE_PASSES} refinements")
