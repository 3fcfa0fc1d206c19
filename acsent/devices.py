import math
from dataclasses import asdict, dataclass, field

import lmfit
import numpy as np

from acsent import cache as results
from acsent.errors import AcsentError, SimulationError
from acsent.ngspice import library_path
from acsent.simulate import SESSION_OPTIONS, Corner, osdi_path, template

MODELS = {"R": "rvt", "L": "lvt", "SL": "slvt"}
POLARITIES = ("n", "p")
LENGTH = "20n"
FINS = 1

# cells switch near VDD/2, so switching-voltage fits take gate drives of VDD/2 +- 0.1 V at |Vds| = VDD/2
FIT_HALF_WIDTH = 0.1
FIT_STEP = 0.005
# saturation fits run from this far above the constant-current threshold up to VDD, at |Vds| = VDD
SATURATION_MARGIN = 0.05
SATURATION_POINTS = 10
STACK_HEIGHTS = (2, 3)
# an on device in a stack works at small |Vds|, so a device at part gate drive is compared with one fully on there
ON_DRAIN = 0.05

# the constant-current threshold's criterion: 100 nA times Weff / L, Weff = 2 HFIN + TFIN = 70.5 nm of the model card
CONSTANT_CURRENT = 100e-9 * 70.5 / 20

SOURCES = ("ngspice.py", "cache.py", "simulate.py", "devices.py", "decks/device_dc.sp")


@dataclass
class DeviceFit:
    """I = k (W/L) (|Vgs| - |Vth|)^alpha with W/L counted in fins at L = 20 nm.

    This is eq. (8) of "Novel Timing Yield Improvement Circuits for High-Performance Low-Power Wide Fan-In Dynamic
    OR Gates" (Section III-C), rebuilt from the definitions beside it because the paper's text copy lost it.
    """
    flavour: str
    polarity: str
    vth: float
    alpha: float
    k: float
    vth_stderr: float
    alpha_stderr: float
    k_stderr: float
    fit_low: float
    fit_high: float
    drain: float
    worst_residual: float
    vth_constant_current: float = None

    def current(self, drive, fins=1.0):
        overdrive = drive - abs(self.vth)
        return self.k * fins * overdrive ** self.alpha if overdrive > 0 else 0.0


@dataclass
class Fold:
    """Stack current over single-device current, switching device at position 0 (the rail) to height - 1."""
    flavour: str
    polarity: str
    height: int
    position: int
    factor: float
    lowest: float
    highest: float

    @property
    def below(self):
        return self.position

    @property
    def above(self):
        return self.height - 1 - self.position


@dataclass
class DeviceSet:
    """Fits, folds and on-curves of one flavour. VM is predicted from fits, the switching-voltage fits, and
    saturation_fits are only reported."""
    flavour: str
    vdd: float
    fits: dict
    folds: list = field(default_factory=list)
    on_curves: dict = field(default_factory=dict)
    saturation_fits: dict = field(default_factory=dict)

    def fold_factor(self, polarity, below, above):
        table = {(f.below, f.above): f.factor for f in self.folds if f.polarity == polarity}
        return interpolate_fold(table, below, above)

    def on_share(self, polarity, drive):
        """Current at this gate drive over current fully on, both at |Vds| = ON_DRAIN."""
        drives, currents = self.on_curves[polarity]
        if not drives[0] <= drive <= drives[-1]:
            raise AcsentError(f"gate drive {drive:.3f} V lies outside the {polarity} on-curve")
        return float(np.interp(drive, drives, currents) / currents[-1])

    def as_json(self):
        return {"flavour": self.flavour, "vdd": self.vdd,
                "switching_fits": {p: asdict(f) for p, f in self.fits.items()},
                "saturation_fits": {p: asdict(f) for p, f in self.saturation_fits.items()},
                "folds": [asdict(f) for f in self.folds], "on_drain": ON_DRAIN,
                "on_curves": {p: {"drive": d, "current": c} for p, (d, c) in self.on_curves.items()}}


def fit_region(vdd):
    return vdd / 2 - FIT_HALF_WIDTH, vdd / 2 + FIT_HALF_WIDTH


def saturation_region(threshold, vdd):
    """Gate drives from |threshold| + SATURATION_MARGIN to VDD."""
    try:
        low = abs(float(threshold)) + SATURATION_MARGIN
    except (TypeError, ValueError):
        raise AcsentError(f"a saturation fit needs a constant-current threshold, not {threshold!r}") from None
    if not math.isfinite(low):
        raise AcsentError(f"a saturation fit needs a finite constant-current threshold, not {threshold!r}")
    if not low < vdd:
        raise AcsentError(f"the saturation region would start at {low:.3f} V, which is not below VDD ({vdd:g} V)")
    return low, vdd


def alpha_power(drive, k, vth, alpha):
    return k * np.clip(drive - vth, 1e-12, None) ** alpha


def fit_alpha_power(drive, current, fins=FINS):
    """Fit k, Vth and alpha on magnitudes, with relative residuals because VM depends on current ratios."""
    drive = np.asarray(drive, float)
    current = np.asarray(current, float)
    if drive.ndim != 1 or drive.size != current.size or drive.size < 4:
        raise AcsentError("a device fit needs four or more gate drives with one current each")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(current))):
        raise AcsentError("a device sweep holds a value that is not a number")
    if np.any(current <= 0):
        raise AcsentError("a device sweep holds a current that is not positive")
    lowest = float(drive.min())
    model = lmfit.Model(lambda drive, k, vth, alpha: fins * alpha_power(drive, k, vth, alpha),
                        independent_vars=["drive"])
    params = model.make_params(k=float(current.max() / (drive.max() - lowest + 0.1) ** 1.5),
                               vth=lowest - 0.1, alpha=1.5)
    params["k"].set(min=0)
    params["vth"].set(max=lowest - 1e-3)
    params["alpha"].set(min=0.5, max=6)
    result = model.fit(current, params, drive=drive, weights=1 / current)
    if not result.success or result.errorbars is False:
        raise AcsentError(f"alpha-power fit did not converge: {result.message}")
    values = {name: float(result.params[name].value) for name in ("k", "vth", "alpha")}
    errors = {name: result.params[name].stderr for name in ("k", "vth", "alpha")}
    if any(e is None or not math.isfinite(e) for e in errors.values()):
        raise AcsentError("alpha-power fit gave no standard errors")
    relative = current / (fins * alpha_power(drive, **values)) - 1
    return values, {name: float(e) for name, e in errors.items()}, float(np.max(np.abs(relative)))


def fit_saturation(drive, current, threshold, vdd, fins=FINS):
    """Eq. (8) over the saturation region of a sweep at |Vds| = VDD, as the region and fit_alpha_power's answer."""
    low, high = saturation_region(threshold, vdd)
    drive = np.asarray(drive, float)
    current = np.asarray(current, float)
    if drive.ndim != 1 or drive.size != current.size:
        raise AcsentError("a saturation fit needs one current for each gate drive")
    if not np.all(np.isfinite(drive)):
        raise AcsentError("a saturation sweep holds a gate drive that is not a number")
    if drive.size == 0 or drive.max() < high - 1e-9:
        raise AcsentError(f"the saturation sweep stops short of VDD ({vdd:g} V)")
    inside = (drive >= low - 1e-9) & (drive <= high + 1e-9)
    count = int(np.count_nonzero(inside))
    if count < SATURATION_POINTS:
        raise AcsentError(f"{count} gate drives of the sweep lie in the saturation region {low:.3f} V to "
                          f"{high:.3f} V, and the fit needs {SATURATION_POINTS}")
    return (low, high), fit_alpha_power(drive[inside], current[inside], fins)


def signed_fit(flavour, polarity, fitted, region, drain, threshold):
    """A DeviceFit from fit_alpha_power's magnitudes, with Vth and the threshold given the sign of the device."""
    values, errors, worst = fitted
    sign = 1 if polarity == "n" else -1
    return DeviceFit(flavour, polarity, sign * values["vth"], values["alpha"], values["k"], errors["vth"],
                     errors["alpha"], errors["k"], region[0], region[1], drain, worst, sign * abs(threshold))


def ratio_threshold(drive, current):
    """Vth and alpha of eq. (8) from a second method: I / (dI/dV) = (V - Vth) / alpha is a straight line in V.

    The end points are left out because the derivative there is one-sided.
    """
    drive = np.asarray(drive, float)
    current = np.asarray(current, float)
    if drive.size < 5 or drive.size != current.size or np.any(np.diff(drive) <= 0) or np.any(current <= 0):
        raise AcsentError("the ratio method needs five or more rising drives with positive currents")
    ratio = (current / np.gradient(current, drive))[1:-1]
    slope, intercept = np.polyfit(drive[1:-1], ratio, 1)
    if slope <= 0:
        raise AcsentError("the current over its slope does not rise with drive")
    return float(-intercept / slope), float(1 / slope)


def constant_current_threshold(drive, current, criterion=CONSTANT_CURRENT * FINS):
    """Gate drive at which the current crosses the criterion, interpolated in log current."""
    drive = np.asarray(drive, float)
    current = np.asarray(current, float)
    if drive.size < 2 or drive.size != current.size or np.any(np.diff(drive) <= 0) or np.any(np.diff(current) <= 0):
        raise AcsentError("a constant-current threshold needs a current that rises with drive")
    if not current[0] < criterion < current[-1]:
        raise AcsentError(f"the sweep from {current[0]:.3g} A to {current[-1]:.3g} A does not cross {criterion:.3g} A")
    return float(np.interp(np.log(criterion), np.log(current), drive))


def fold_from_sweeps(single, stacked):
    """Geometric mean, lowest and highest of the stack-to-single current ratio over the fit region."""
    single = np.asarray(single, float)
    stacked = np.asarray(stacked, float)
    if single.size != stacked.size or single.size < 2:
        raise AcsentError("a fold needs the single and stacked sweeps on one gate grid")
    if not np.all(np.isfinite(single) & np.isfinite(stacked) & (single > 0) & (stacked > 0)):
        raise AcsentError("a fold sweep holds a current that is not positive")
    ratio = stacked / single
    return float(np.exp(np.mean(np.log(ratio)))), float(ratio.min()), float(ratio.max())


# the lattice of measured folds, as (below, above) counts of equal on devices
TRIANGLES = (((0, 0), (1, 0), (0, 1)), ((1, 0), (0, 1), (1, 1)),
             ((1, 0), (2, 0), (1, 1)), ((0, 1), (1, 1), (0, 2)))


def interpolate_fold(table, below, above):
    """Fold factor for on devices worth below and above equal devices, linear in 1/factor over the lattice.

    An on device is a series resistance, so the reciprocal of the factor is what adds along a stack.
    """
    table = {(0, 0): 1.0, **table}
    if below < -1e-9 or above < -1e-9 or below + above > 2 + 1e-9:
        raise AcsentError(f"no measured fold for {below:.3g} devices below and {above:.3g} above the switching "
                          f"device; folds are measured for stacks of up to {max(STACK_HEIGHTS)}")
    for triangle in TRIANGLES:
        weights = barycentric(triangle, below, above)
        if min(weights) >= -1e-9:
            missing = [corner for corner in triangle if corner not in table]
            if missing:
                raise AcsentError(f"fold table has no stack with {missing[0][0]} below and {missing[0][1]} above")
            return 1 / sum(w / table[corner] for w, corner in zip(weights, triangle))
    raise AcsentError(f"no fold triangle holds ({below:.3g}, {above:.3g})")


def barycentric(triangle, x, y):
    (x1, y1), (x2, y2), (x3, y3) = triangle
    determinant = (y2 - y3) * (x1 - x3) + (x3 - x2) * (y1 - y3)
    first = ((y2 - y3) * (x - x3) + (x3 - x2) * (y - y3)) / determinant
    second = ((y3 - y1) * (x - x3) + (x1 - x3) * (y - y3)) / determinant
    return first, second, 1 - first - second


def stack_lines(flavour, polarity, height, position):
    """Instance lines from the rail to the drain, the switching gate at position and every other gate on."""
    model = ("nmos_" if polarity == "n" else "pmos_") + MODELS[flavour]
    rail = "VSS" if polarity == "n" else "VDD"
    nodes = [rail] + [f"stack{i}" for i in range(1, height)] + ["drain"]
    lines = []
    for index in range(height):
        gate = "gate" if index == position else "on"
        lines.append(f"n{index} {nodes[index + 1]} {gate} {nodes[index]} {rail} {model} L={LENGTH} nfin={FINS}")
    return "\n".join(lines)


def device_deck(flavour, polarity, height, position, corner, drain):
    """Deck of one stack with its drain at |Vds| = drain from the rail."""
    on = corner.vdd if polarity == "n" else 0.0
    level = drain if polarity == "n" else corner.vdd - drain
    return template("device_dc.sp").substitute(
        name=f"{polarity} {MODELS[flavour]} stack {height} position {position}", models=corner.models,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", on=f"{on:g}", drain=f"{level:g}",
        devices=stack_lines(flavour, polarity, height, position))


def dc_sweep(session, text, source, start, stop, step, swept, probes):
    """One DC sweep of a freshly loaded circuit, returning the swept node and each probe.

    Every plot and the circuit are gone afterwards.
    """
    title = text.splitlines()[0][2:]
    session.load_circuit(text)
    try:
        session.command("save " + " ".join([swept, *probes]))
        session.command(f"dc {source} {start:.15g} {stop:.15g} {step:.15g}")
        waves = {name: session.vector(name) for name in (swept, *probes)}
    finally:
        session.destroy_plots()
        session.remove_circuit()
    sizes = {wave.size for wave in waves.values()}
    if len(sizes) != 1 or sizes.pop() < 2 or not all(np.all(np.isfinite(w)) for w in waves.values()):
        raise SimulationError(f"{title}: the sweep returned unequal, short or non-finite vectors")
    ends = waves[swept][0], waves[swept][-1]
    if abs(ends[0] - start) > step / 2 or abs(ends[1] - stop) > step / 2:
        raise SimulationError(f"{title}: the sweep ran from {ends[0]:.6g} V to {ends[1]:.6g} V, "
                              f"not {start:.6g} V to {stop:.6g} V")
    return waves


class DeviceBench:
    """Device and stack sweeps of one flavour, run in a session and cached by deck."""

    def __init__(self, session, cache, corner=None):
        self.session = session
        self.cache = cache
        self.corner = corner or Corner()
        self.source = results.source_hash(sources=SOURCES)
        self.sweeps = 0

    def sweep(self, flavour, polarity, height, position, low, high, drain):
        """Drive (|Vgs|) and current magnitude from low to high drive at |Vds| = drain."""
        corner = self.corner
        text = device_deck(flavour, polarity, height, position, corner, drain)
        if polarity == "n":
            start, stop = low, high
        else:
            start, stop = corner.vdd - high, corner.vdd - low
        count = int(round((high - low) / FIT_STEP))
        step = (stop - start) / count
        point = {"sweep": "v_gate", "start": round(start, 9), "stop": round(stop, 9), "step": round(step, 12)}
        key = results.point_key(text, point, SESSION_OPTIONS, [corner.models, osdi_path()], library_path(),
                                self.source)
        stored = self.cache.get(key)
        if stored is None:
            self.session.load_osdi(osdi_path())
            waves = dc_sweep(self.session, text, "v_gate", start, stop, step, "v(gate)", ["v_drain#branch"])
            stored = {"gate": waves["v(gate)"].tolist(), "current": waves["v_drain#branch"].tolist()}
            self.cache.put(key, stored)
            self.sweeps += 1
        gate = np.asarray(stored["gate"])
        current = np.asarray(stored["current"]) * (-1 if polarity == "n" else 1)
        if np.any(current <= 0):
            raise SimulationError(f"{text.splitlines()[0][2:]}: drain current is not positive")
        drive = np.round(gate if polarity == "n" else corner.vdd - gate, 9)
        order = np.argsort(drive)
        return drive[order], current[order]

    def measure(self, flavour):
        if flavour not in MODELS:
            raise AcsentError(f"unknown flavour {flavour}; the kit has {', '.join(MODELS)}")
        vdd = self.corner.vdd
        low, high = fit_region(vdd)
        fits, folds, on_curves, saturation = {}, [], {}, {}
        for polarity in POLARITIES:
            drive, single = self.sweep(flavour, polarity, 1, 0, low, high, vdd / 2)
            full_drive, full_current = self.sweep(flavour, polarity, 1, 0, 0.0, vdd, vdd / 2)
            threshold = constant_current_threshold(full_drive, full_current)
            fits[polarity] = signed_fit(flavour, polarity, fit_alpha_power(drive, single), (low, high), vdd / 2,
                                        threshold)

            saturation_drive, saturation_current = self.sweep(flavour, polarity, 1, 0, 0.0, vdd, vdd)
            region, fitted = fit_saturation(saturation_drive, saturation_current, threshold, vdd)
            saturation[polarity] = signed_fit(flavour, polarity, fitted, region, vdd, threshold)

            for height in STACK_HEIGHTS:
                for position in range(height):
                    stack_drive, stacked = self.sweep(flavour, polarity, height, position, low, high, vdd / 2)
                    if not np.allclose(stack_drive, drive, atol=1e-9):
                        raise SimulationError(f"{flavour} {polarity} stack of {height}: gate grid differs")
                    folds.append(Fold(flavour, polarity, height, position, *fold_from_sweeps(single, stacked)))
            on_drive, on_current = self.sweep(flavour, polarity, 1, 0, 0.0, vdd, ON_DRAIN)
            on_curves[polarity] = (on_drive.tolist(), on_current.tolist())
        return DeviceSet(flavour, vdd, fits, folds, on_curves, saturation)
