import os
from dataclasses import dataclass

from acsent import cache as results
from acsent import pool
from acsent.errors import AcsentError, SimulationError
from acsent.logic import HIGH, LOW, UNKNOWN, derive_logic, evaluate_stage
from acsent.netlist import simulation_copy, topology
from acsent.ngspice import library_path
from acsent.simulate import SESSION_OPTIONS, Corner, osdi_path, template
from acsent.stages import UnsettledLoop

# a settled net is at a rail when it lies within this share of the supply from it
RAIL_SHARE = 0.1
SOURCES = ("netlist.py", "stages.py", "logic.py", "constants.py", "ngspice.py", "decks/loop_op.sp")


@dataclass
class LoopDeck:
    cell: str
    start: str
    text: str
    probes: dict


def net_probe(net, ports):
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def starts(loop):
    """Two starting states of the loop's nets: its first net (an output port if it has one) low and high, each other
    net at the level its stage gives from there, and a net left floating or unknown at the other level."""
    ports = [net for net in loop.nets if net in loop.ports]
    first = (ports or loop.nets)[0]
    found = []
    for level in (LOW, HIGH):
        other = HIGH if level == LOW else LOW
        values = {"VDD": HIGH, "VSS": LOW, first: level}
        for stage in loop.stages:
            gates = {gate: values.get(gate, UNKNOWN) for gate in stage.gates}
            for net, value in evaluate_stage(stage, {**gates, "VDD": HIGH, "VSS": LOW}).items():
                if net not in values:
                    values[net] = value if value in (LOW, HIGH) else other
        found.append((first, level, {net: values.get(net, other) for net in loop.nets}))
    return found


def render_loop_decks(netlist, structure, loop, corner):
    if not os.path.exists(corner.models):
        raise AcsentError(f"{corner.models}: model file not found")
    decks = []
    for first, level, values in starts(loop):
        nodesets = [f".nodeset v({net_probe(net, structure.ports)})={corner.vdd if value == HIGH else 0}"
                    for net, value in values.items()]
        text = template("loop_op.sp").substitute(
            cell=netlist.cell, start=f"{first}={level}", models=corner.models, netlist=simulation_copy(netlist),
            temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", ports=" ".join(structure.ports),
            input_sources="\n".join(f"v_{pin.lower()} {pin} 0 0" for pin in structure.inputs) or "* none",
            nodesets="\n".join(nodesets))
        decks.append(LoopDeck(netlist.cell, f"{first}={level}", text,
                              {net: net_probe(net, structure.ports) for net in loop.nets}))
    return decks


def run_loop_deck(task):
    """Node voltages of one loop deck's operating point, in a worker's session."""
    deck = task
    session = pool.session()
    session.load_osdi(osdi_path())
    session.load_circuit(deck.text)
    try:
        voltages = session.operating_point()
    finally:
        session.remove_circuit()
    missing = [probe for probe in deck.probes.values() if probe not in voltages]
    if missing:
        raise SimulationError(f"the operating point holds no {', '.join(missing)}")
    return {net: voltages[probe] for net, probe in deck.probes.items()}


def operating_points(decks, corner, build, workers):
    store = results.Cache(os.path.join(build, "cache"))
    source = results.source_hash(sources=SOURCES)
    keys = [results.point_key(deck.text, {"analysis": "op"}, SESSION_OPTIONS, [corner.models, osdi_path()],
                              library_path(), source) for deck in decks]
    return pool.cached_runs(decks, keys, store, workers, os.path.join(build, "runs"), run_loop_deck,
                            lambda deck: f"{deck.cell}: operating point from {deck.start}")


def rail_level(volts, vdd):
    if abs(volts) <= RAIL_SHARE * vdd:
        return LOW
    if abs(volts - vdd) <= RAIL_SHARE * vdd:
        return HIGH
    return None


def settled_levels(cell, decks, voltages, vdd):
    """The level of each loop net that both starts reach at one rail; otherwise the cell is refused."""
    levels = {}
    for net in decks[0].probes:
        ends = [rail_level(found[net], vdd) for found in voltages]
        if None in ends or len(set(ends)) != 1:
            text = "; ".join(f"from {deck.start} {net} settles at {found[net]:.3f} V"
                             for deck, found in zip(decks, voltages))
            raise AcsentError(f"{cell}: a loop with no input does not settle to one rail from both starts ({text}); "
                              f"a constant needs both within {RAIL_SHARE:.0%} of the same rail")
        levels[net] = ends[0]
    return levels


def cell_logic(netlist, corner=None, build="build", workers=1):
    """Logic of a cell read from its netlist, with every loop that has no input in its fan-in (a tie cell) settled
    by an ngspice operating point from two starts, because switch level keeps both."""
    corner = corner or Corner()
    structure = topology(netlist)
    constants = {}
    while True:
        try:
            return derive_logic(structure, constants)
        except UnsettledLoop as loop:
            loop.ports = structure.ports
            decks = render_loop_decks(netlist, structure, loop, corner)
            voltages = operating_points(decks, corner, build, workers)
            constants.update(settled_levels(netlist.cell, decks, voltages, corner.vdd))
