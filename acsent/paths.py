import os
import re
import subprocess
from dataclasses import dataclass

from acsent import measure
from acsent.errors import AcsentError, SimulationError
from acsent.measure import PICO
from acsent.netlist import read_cell, simulation_copy
from acsent.simulate import osdi_path, template

PATH_PERCENT = 10.0
SDF_PICOSECONDS = 0.01
INSTANCE = re.compile(r"^\s*(?P<cell>\w+)\s+(?P<name>\w+)\s*\((?P<pins>[^;]*)\)\s*;", re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


@dataclass
class TimedPath:
    design: str
    verilog: str
    tcl: str
    input: str
    output: str
    side: dict
    slew_ps: float = 20.0
    load_ff: float = 20.0


CHAIN = TimedPath("chain", "sta/chain.v", "sta/chain.tcl", "in", "out", {"b": 1, "a2": 0, "b1": 1, "b2": 1})


def read_instances(path):
    if not os.path.exists(path):
        raise AcsentError(f"{path}: netlist not found")
    with open(path) as handle:
        text = handle.read()
    body = re.search(r"\bmodule\b.*?;(.*)\bendmodule\b", text, re.S)
    if not body:
        raise AcsentError(f"{path}: no module")
    instances = []
    for statement in [s.strip() for s in body.group(1).split(";") if s.strip()]:
        if re.match(r"^(input|output|wire|inout)\b", statement):
            continue
        match = INSTANCE.match(statement + ";")
        if not match:
            raise AcsentError(f"{path}: cannot read the statement '{statement[:60]}'")
        pins = dict(CONNECTION.findall(match.group("pins")))
        if not pins:
            raise AcsentError(f"{path}: instance {match.group('name')} connects no pin")
        instances.append((match.group("cell"), match.group("name"), pins))
    if not instances:
        raise AcsentError(f"{path}: no instance")
    return instances


def render_path_deck(path, corner, thresholds):
    instances = read_instances(path.verilog)
    netlists, lines = {}, []
    for cell, name, pins in instances:
        if cell not in netlists:
            netlists[cell] = read_cell(cell)
        ports = []
        for port in netlists[cell].ports:
            if port in ("VDD", "VSS"):
                ports.append(port)
            elif port in pins:
                ports.append(pins[port])
            else:
                raise AcsentError(f"{path.verilog}: {name} leaves {cell} pin {port} unconnected")
        lines.append(f"x_{name} {' '.join(ports)} {cell}")
    settle = 600 * PICO
    rise = measure.ramp_points(measure.START, path.slew_ps * PICO, corner.vdd, True, thresholds)
    fall = measure.ramp_points(settle, path.slew_ps * PICO, corner.vdd, False, thresholds)
    ramp = [(0, 0), *rise, *fall]
    text = template("path.sp").substitute(
        design=path.design, input=path.input, output=path.output, models=corner.models,
        netlists="\n".join(simulation_copy(n) for n in netlists.values()), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", side_sources="\n".join(f"v_{p} {p} 0 {corner.vdd if v else 0}" for p, v in path.side.items()),
        ramp=" ".join(f"{t:.6e} {v:g}" for t, v in ramp), instances="\n".join(lines), load=f"{path.load_ff}f")
    return text, settle, 2 * settle


def simulate_path(session, path, corner, thresholds, step_ps=0.25):
    text, second, stop = render_path_deck(path, corner, thresholds)
    session.load_osdi(osdi_path())
    session.load_circuit(text)
    probes = [f"v({path.input})", f"v({path.output})"]
    try:
        waves = session.transient(step_ps * PICO, stop, probes)
    finally:
        session.remove_circuit()
    time, source, sink = waves["time"], waves[probes[0]], waves[probes[1]]
    level_in, level_out = thresholds.delay_input * corner.vdd, thresholds.delay_output * corner.vdd
    start = sink[0]
    if min(abs(start), abs(start - corner.vdd)) > measure.SETTLE_SHARE * corner.vdd:
        raise SimulationError(f"{path.design}: output starts at {start:.3f} V, not at a rail")
    if not measure.settled(time, sink, second, corner.vdd - start, corner.vdd):
        raise SimulationError(f"{path.design}: output has not settled before the second edge")
    first_rising = start < corner.vdd / 2
    delays = {}
    for input_rising, window, output_rising in ((True, (0, second), first_rising), (False, (second, stop), not first_rising)):
        t_in = measure.crossing(time, source, level_in, input_rising, *window)
        t_out = measure.crossing(time, sink, level_out, output_rising, *window)
        delays["rise" if input_rising else "fall"] = (t_out - t_in) / PICO
    return delays


def run_sta(path, library, sdf, timeout=600):
    environment = {**os.environ, "ACSENT_LIB": library, "ACSENT_SLEW": f"{path.slew_ps:g}",
                   "ACSENT_LOAD": f"{path.load_ff:g}", "ACSENT_SDF": sdf}
    os.makedirs(os.path.dirname(sdf) or ".", exist_ok=True)
    try:
        run = subprocess.run(["sta", "-no_init", "-exit", path.tcl], capture_output=True, text=True,
                             timeout=timeout, env=environment)
    except FileNotFoundError:
        raise AcsentError("sta (OpenSTA) not found")
    except subprocess.TimeoutExpired:
        raise AcsentError(f"sta did not finish {path.tcl} in {timeout} s")
    return parse_sta(run.stdout + run.stderr, run.returncode)


def parse_sta(output, returncode=0):
    problems = [l for l in output.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    if returncode != 0 or problems:
        raise AcsentError("sta reported: " + " | ".join(problems[:5] or output.splitlines()[-5:]))
    arrivals = [float(m) for m in re.findall(r"^\s*(-?[\d.]+)\s+data arrival time", output, re.M)]
    if len(arrivals) != 3:
        raise AcsentError(f"sta printed {len(arrivals)} arrival times, three expected")
    return {"rise": arrivals[0], "fall": arrivals[1], "rise_after_sdf": arrivals[2]}


def judge(timed, simulated, percent=PATH_PERCENT):
    rows = []
    for edge in ("rise", "fall"):
        error = timed[edge] - simulated[edge]
        rows.append({"edge": edge, "sta_ps": timed[edge], "ngspice_ps": simulated[edge], "error_ps": error,
                     "error_pct": 100 * error / simulated[edge]})
    within = all(abs(r["error_pct"]) <= percent for r in rows)
    sdf_kept = abs(timed["rise_after_sdf"] - timed["rise"]) <= max(SDF_PICOSECONDS, 1e-4 * timed["rise"])
    return rows, within, sdf_kept
