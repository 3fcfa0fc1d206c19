import math
from dataclasses import dataclass

import numpy as np

from acsent.errors import SimulationError

PICO = 1e-12
FEMTO = 1e-15
SETTLE_SHARE = 0.01
# the step cap is the shorter output transition over STEPS_PER_TRANSITION; a run is repeated with the measured
# transition only when its cap was over the transition / ACCEPTED_STEPS
STEPS_PER_TRANSITION = 5
ACCEPTED_STEPS = 2
PASS_LIMIT = 8
START = 5 * PICO


@dataclass
class Thresholds:
    delay_input: float = 0.5
    delay_output: float = 0.5
    slew_lower: float = 0.1
    slew_upper: float = 0.9
    slew_derate: float = 1.0


def crossing(time, values, level, rising, start=0.0, stop=None, last=False):
    """First, or with last the last, time in [start, stop] at which values pass level in the given direction,
    linearly interpolated."""
    time = np.asarray(time)
    values = np.asarray(values)
    if time.size < 2 or time.size != values.size:
        raise SimulationError("waveform too short to measure")
    before, after = values[:-1], values[1:]
    if rising:
        hits = (before < level) & (after >= level)
    else:
        hits = (before > level) & (after <= level)
    hits &= time[1:] >= start
    if stop is not None:
        hits &= time[:-1] <= stop
    index = np.flatnonzero(hits)
    if index.size == 0:
        raise SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    k = index[-1] if last else index[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def ramp_points(start, slew, vdd, rising, thresholds):
    """Corners of a straight ramp whose lower-to-upper threshold time equals the slew."""
    full = slew * thresholds.slew_derate / (thresholds.slew_upper - thresholds.slew_lower)
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(start, low), (start + full, high)]


@dataclass
class EdgeResult:
    input_rising: bool
    output_rising: bool
    delay: float
    transition: float
    charge: float
    # the charge drawn from the ramp's start to the end of the edge's window
    edge_charge: float = 0.0


def edge_figures(time, pin, output, charge, window, ramp, vdd, input_rising, output_rising, thresholds):
    """Delay, transition and pin charge of one edge. charge is the charge delivered by the pin source since the
    start; the edge's charge is the part of it drawn while the input ramps, and its edge_charge the part drawn from
    the ramp's start to the end of the window."""
    start, stop = window
    level_in = thresholds.delay_input * vdd
    level_out = thresholds.delay_output * vdd
    lower, upper = thresholds.slew_lower * vdd, thresholds.slew_upper * vdd
    t_in = crossing(time, pin, level_in, input_rising, start, stop)
    # The edge ends where the output first passes its far slew threshold. A glitch before it can pass the near
    # threshold or the delay threshold and come back (FAx1 SN falls by 0.067 V as CI falls, before CON rises), so
    # each of those is the last crossing before that end: the edge that the next stage sees.
    near, far = (lower, upper) if output_rising else (upper, lower)
    end = crossing(time, output, far, output_rising, start, stop)
    begin = crossing(time, output, near, output_rising, start, end, last=True)
    t_out = crossing(time, output, level_out, output_rising, begin, end, last=True)
    transition = (end - begin) / thresholds.slew_derate
    # the charge over the ramp alone, and over the whole edge with the Miller charge that the pin still draws as the
    # output swings; a falling input takes charge back
    drawn = float(np.interp(ramp[1], time, charge) - np.interp(ramp[0], time, charge))
    whole = float(np.interp(stop, time, charge) - np.interp(ramp[0], time, charge))
    sign = 1 if input_rising else -1
    return EdgeResult(input_rising, output_rising, t_out - t_in, transition, sign * drawn, sign * whole)


def settled(time, output, at, target, vdd):
    value = float(np.interp(at, time, output))
    return abs(value - target) <= SETTLE_SHARE * vdd


def transition_estimate(slew, load, drive_fins):
    """First guess of the output transition; later passes replace it with the measured one."""
    return max(2 * PICO + 10 * PICO / FEMTO * load * 3.0 / drive_fins, 0.15 * slew)


# the supply integrator of decks/arc.sp: 1 V on q_supply is 1 fC, and its resistor's time constant
SUPPLY_FARADS = 1e-15
SUPPLY_SECONDS = 1e-6


def supply_charge(time, integrator, window, farads=SUPPLY_FARADS, seconds=SUPPLY_SECONDS):
    """Charge that VDD delivers over the window: the integrator's rise plus what its resistor took meanwhile. farads
    is the integrator's capacitance and seconds its time constant."""
    start, stop = window
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(span, time, integrator)
    drained = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(span))) / seconds
    return farads * (values[-1] - values[0] + drained)


def internal_energy(time, integrator, leakage, window, vdd, load_charge):
    """Energy of one edge in joules: VDD times the charge VDD delivers over the window, less the leakage current
    over the window's length, less the charge that the edge puts on the loads of the outputs that rise. The load's
    charge is its C times the swing the window saw, not C times VDD: an output settled to within a per cent of its
    rail at the window's end still owes a per cent of its charge, which VDD has not yet delivered (0.1 fJ on 22 fF
    at 0.7 V)."""
    start, stop = window
    if not start < stop:
        raise SimulationError(f"window {start:.4e} to {stop:.4e} s is empty")
    if not (math.isfinite(leakage) and leakage >= 0):
        raise SimulationError(f"leakage of {leakage} A")
    return vdd * (supply_charge(time, integrator, window) - leakage * (stop - start) - load_charge)


def load_charge(time, output, window, capacitance):
    """Charge that a load of capacitance gains over the window, from the output's own waveform."""
    start, stop = window
    return capacitance * float(np.interp(stop, time, output) - np.interp(start, time, output))
