import math
import os
from dataclasses import dataclass

import numpy as np

from acsent import cache as results
from acsent import grid, pool
from acsent.arcs import when_text
from acsent.errors import AcsentError, SimulationError
from acsent.logic import HIGH, LOW, evaluate
from acsent.ngspice import library_path
from acsent.simulate import SESSION_OPTIONS, TOLERANCES, osdi_path, settled_text, template

LEAKAGE_PERCENT = 2.0
ENERGY_PERCENT = 5.0
ENERGY_FEMTOJOULES = 0.05
# the transient of the second leakage run: inputs move into the state at EDGE_AT, and the current is read at
# SETTLE_AT, long after every internal node of a stack has settled
EDGE_AT = 10e-12
EDGE_LENGTH = 10e-12
SETTLE_AT = 20e-6
SETTLE_STEP = 1e-6
SOURCES = ("netlist.py", "stages.py", "logic.py", "power.py", "ngspice.py", "simulate.py", "decks/leakage.sp")
# A shunt of 1e15 ohm on every node (0.7 fA at VDD) keeps a node that every device leaves floating from a singular
# matrix. Each run starts from the operating point of its starting state's DC deck with a shunt of 1e14 ohm, which
# converges where the switch-level nodesets alone can fail.
SHUNT = "rshunt=1e15"
START_SHUNT = "rshunt=1e14"


@dataclass
class LeakageDeck:
    cell: str
    when: str
    side: dict
    text: str
    settled: bool = False
    # the DC deck of the starting state, whose operating point starts the run
    rough: str = ""


def full_states(logic):
    """Every input state with its output values, and the when that names both, in the kit's form."""
    found = []
    for index in range(2 ** len(logic.inputs)):
        side = logic.assignment(index)
        values = logic.states[index]
        outputs = {o: 1 if values[o] == HIGH else 0 for o in logic.outputs if values[o] in (HIGH, LOW)}
        found.append((side, when_text({**side, **outputs}) if side else ""))
    return found


def render_leakage_decks(netlist_text, ports, logic, corner, settled=False):
    """A deck a full input state. With settled, each input starts at the other level and moves into the state
    after EDGE_AT, for the transient whose last current is the second simulation. Each deck starts from the
    operating point of a plain DC deck of its starting state, because ngspice's homotopy can fail on a source that
    is a PWL."""
    if not os.path.exists(corner.models):
        raise AcsentError(f"{corner.models}: model file not found")
    level = lambda value: f"{corner.vdd:g}" if value else "0"

    def text(when, sources, start, options):
        values = evaluate(logic.stages, logic.inputs, start)
        nodesets = []
        for stage in logic.stages:
            for net in stage.outputs:
                if values[net] in (LOW, HIGH):
                    node = net if net in ports else f"xdut.{net}"
                    nodesets.append(f".nodeset v({node})={level(values[net] == HIGH)}")
        return template("leakage.sp").substitute(
            cell=logic.cell, when=when or "always", models=corner.models, netlist=netlist_text,
            temp=f"{corner.temp:g}", options=f"{options} {TOLERANCES}", vdd=f"{corner.vdd:g}", ports=" ".join(ports),
            input_sources="\n".join(sources) or "* none", nodesets="\n".join(nodesets) or "* none")

    decks = []
    for side, when in full_states(logic):
        start = {pin: 1 - value for pin, value in side.items()} if settled else side
        steady = [f"v_{pin.lower()} {pin} 0 {level(value)}" for pin, value in start.items()]
        sources = steady
        if settled:
            sources = [f"v_{pin.lower()} {pin} 0 pwl(0 {level(start[pin])} {EDGE_AT:.3e} {level(start[pin])} "
                       f"{EDGE_AT + EDGE_LENGTH:.3e} {level(value)})" for pin, value in side.items()]
        decks.append(LeakageDeck(logic.cell, when, side, text(when, sources, start, SHUNT), settled,
                                 text(when, steady, start, START_SHUNT)))
    return decks


def delivered(values, what):
    """The current that VDD delivers, from its branch current, which SPICE counts into the source's positive node."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SimulationError(f"{what}: no finite VDD current")
    current = -float(values[-1])
    if current <= 0:
        raise SimulationError(f"{what}: VDD delivers {current:.4g} A, where a static state draws a leakage current")
    return current


def run_leakage_deck(deck):
    """VDD's current in amperes (current_a): at the operating point, or for a settled deck at the end of its
    transient."""
    session = pool.session()
    session.load_osdi(osdi_path())
    what = f"{deck.cell} {deck.when or 'always'}"
    session.load_circuit(deck.rough)
    try:
        voltages = session.operating_point(homotopy=True)
    finally:
        session.remove_circuit()
    session.load_circuit(settled_text(deck.text, voltages))
    try:
        if deck.settled:
            # a first step of 1 ps over the input edge, and steps up to SETTLE_STEP once nothing moves
            session.command("save vdd#branch")
            session.command(f"tran 1e-12 {SETTLE_AT:.3e} 0 {SETTLE_STEP:.3e}", homotopy=True)
        else:
            session.command("op", homotopy=True)
        try:
            if deck.settled and session.vector("time")[-1] < SETTLE_AT * (1 - 1e-9):
                raise SimulationError(f"{what}: the transient stopped short of {SETTLE_AT:.3e} s")
            return {"current_a": delivered(session.vector("vdd#branch"), what)}
        finally:
            session.destroy_plots()
    finally:
        session.remove_circuit()


def supply_currents(decks, corner, build, workers):
    """VDD's current of each deck, from the cache or ngspice; a failed run fails with the cell and state named."""
    store = results.Cache(os.path.join(build, "cache"))
    source = results.source_hash(sources=SOURCES)
    keys = [results.point_key(deck.text, {"analysis": "tran" if deck.settled else "op"}, SESSION_OPTIONS,
                              [corner.models, osdi_path()], library_path(), source) for deck in decks]
    found = pool.cached_runs(decks, keys, store, workers, os.path.join(build, "runs"), run_leakage_deck,
                             lambda deck: f"{deck.cell} leakage {deck.when or 'always'}")
    return [float(result["current_a"]) for result in found]


def leakage_states(decks, currents, vdd):
    return [{"when": deck.when, "side": deck.side, "current_a": current, "power_w": current * vdd}
            for deck, current in zip(decks, currents)]


def leakage_rows(cell, written, states):
    """Each written leakage state (when to watts, the VDD and VSS groups added) against the second simulation's
    power. The written states must be the cell's own: a state on one side only fails. The mean, the group with no
    when, is not compared where the cell has inputs."""
    second = {state["when"]: state["power_w"] for state in states}
    found = {when for when in written if when} or set(written)
    if found != set(second):
        raise AcsentError(f"{cell}: written leakage states {sorted(found)} are not the cell's states {sorted(second)}")
    rows = []
    for when in sorted(second):
        value, reference = float(written[when]), float(second[when])
        if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
            raise AcsentError(f"{cell} {when or 'always'}: leakage {value} W against {reference} W")
        rows.append({"cell": cell, "when": when or "always", "model_w": value, "direct_w": reference,
                     "error_pct": 100 * (value - reference) / reference})
    return rows


def leakage_verdict(rows, percent=LEAKAGE_PERCENT):
    if not rows:
        raise AcsentError("no leakage state was compared")
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    return worst, abs(worst["error_pct"]) <= percent


def energy_rows(cell, arc, when, tables, direct, points):
    """The written rise plus fall energy (every supply's groups added, as OpenSTA adds them) against direct runs at
    the points, in fJ. tables: {(supply, name): (index_1, index_2, values)}, direct: {(slew, load): figures}."""
    rows = []
    for slew, load in points:
        figures = direct[(slew, load)]
        model = sum(table_value(table, slew, load) for (_, name), table in tables.items()
                    if name in ("rise_power", "fall_power"))
        reference = figures["rise_power"] + figures["fall_power"]
        if not all(math.isfinite(v) for v in (model, reference)):
            raise AcsentError(f"{cell} {arc} {when or 'always'} at {slew} ps, {load} fF: energy is not a number")
        rows.append({"cell": cell, "arc": arc, "when": when or "always", "slew": slew, "load": load,
                     "model_fj": model, "direct_fj": reference, "error_fj": model - reference,
                     "error_pct": 100 * (model - reference) / abs(reference) if reference else math.inf})
    return rows


def table_value(table, slew, load):
    """A table's value at the point, a scalar table's one value anywhere."""
    from acsent.unseen import interpolate
    index_1, _, values = table
    if index_1 is None:
        values = np.asarray(values, float)
        if values.size != 1:
            raise AcsentError(f"a scalar table holds {values.size} values")
        return float(values.flat[0])
    return interpolate(table, slew, load)


def energy_verdict(rows, percent=ENERGY_PERCENT, femtojoules=ENERGY_FEMTOJOULES):
    """The row whose error is the largest share of 5 % or 0.05 fJ, whichever is larger, and whether all are within."""
    if not rows:
        raise AcsentError("no energy point was compared")
    share = lambda row: abs(row["error_fj"]) / grid.allowed_error(row["direct_fj"], percent, femtojoules)
    worst = max(rows, key=share)
    return worst, share(worst) <= 1.0


def energy_text(row):
    return (f"{row['cell']} {row['arc']} {row['when']} at {row['slew']} ps, {row['load']} fF: {row['model_fj']:.4f} fJ "
            f"against {row['direct_fj']:.4f} fJ ({row['error_pct']:+.2f} %, {row['error_fj']:+.4f} fJ)")


def leakage_text(row):
    return (f"{row['cell']} {row['when']}: {row['model_w'] * 1e12:.3f} pW against {row['direct_w'] * 1e12:.3f} pW "
            f"({row['error_pct']:+.2f} %)")
