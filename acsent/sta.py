import os
import re
import subprocess
from dataclasses import dataclass

from acsent.errors import AcsentError

PATH_COUNT = 5
# OpenSTA repeats a pin sequence once for each edge and when group, so more are asked for than are kept
REPORTED_PATHS = 100
TIMEOUT = 600
STA = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sta")

NUMBER = r"-?\d+\.\d+"
POINT = re.compile(rf"^\s*(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+(?P<edge>[\^v])\s+(?P<what>.+?)\s*$")
ARRIVAL = re.compile(rf"^\s*(?P<time>{NUMBER})\s+data arrival time$")
ARRIVALS = re.compile(rf"^\s*r (?P<rise_min>{NUMBER}):(?P<rise_max>{NUMBER})"
                      rf" f (?P<fall_min>{NUMBER}):(?P<fall_max>{NUMBER})$")
PATH_HEADER = re.compile(r"^(Path Group: unconstrained|Path Type: max|\s*Delay\s+Time\s+Description|-+"
                         r"|\(Path is unconstrained\))$")
EDGES = {"^": "rise", "v": "fall"}
REGISTER = re.compile(r"(?P<name>\S+) \((?P<edge>rising|falling) edge-triggered flip-flop clocked by "
                      r"(?P<clock>\S+)\)")
REGISTER_HEADER = re.compile(r"^(Path Group: \S+|Path Type: max|\s*Delay\s+Time\s+Description|-+)$")
CLOCK_EDGE = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock (?P<clock>\S+) \((?P<edge>rise|fall) edge\)$")
CLOCK_DELAY = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock (network delay \((propagated|ideal)\)"
                         r"|reconvergence pessimism)$")
CAPTURE = re.compile(rf"^\s*(?P<time>{NUMBER})\s+(?P<edge>[\^v])\s+(?P<what>.+?)\s*$")
SETUP = re.compile(rf"^\s*(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+library setup time$")
REQUIRED = re.compile(rf"^\s*(?P<time>{NUMBER})\s+data required time$")
SLACK = re.compile(rf"^\s*(?P<slack>{NUMBER})\s+slack \((MET|VIOLATED)\)$")
ENDPOINT = re.compile(r"endpoint (?P<endpoint>\S+)(?: worst (?P<worst>\S+)| (?P<unconstrained>unconstrained))?")


@dataclass
class TimedPath:
    launch: str
    output: str
    stages: list
    arrival: float
    launch_edge: str
    output_edge: str

    @property
    def label(self):
        return f"{self.launch} to {self.output}"

    def through(self):
        pins = [f"{name}/{pin}" for name, entry, exit in self.stages for pin in (entry, exit)]
        return [pin for index, pin in enumerate(pins) if index == 0 or pin != pins[index - 1]]


@dataclass
class RegisterPath:
    """A path from a register's clock pin through its output and cells to another register's data pin, with the
    setup check at the capturing register."""
    clock: str
    clock_edge: str
    clock_pin: str
    launch: str
    output: str
    stages: list
    arrival: float
    launch_edge: str
    output_edge: str
    required: float
    setup: float
    slack: float

    @property
    def label(self):
        return f"{self.launch} to {self.output}"

    def through(self):
        return TimedPath.through(self)


def sta_sections(output, returncode=0):
    """OpenSTA's output, split at the lines that the scripts print before each report."""
    problems = [line for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]
    if returncode != 0 or problems:
        raise AcsentError("sta reported: " + " | ".join(problems[:5] or output.splitlines()[-5:]
                                                       or [f"exit status {returncode}"]))
    sections = []
    for line in output.splitlines():
        if line.startswith("acsent "):
            sections.append((line[len("acsent "):].strip(), []))
        elif sections:
            sections[-1][1].append(line)
        elif line.strip():
            raise AcsentError(f"sta printed '{line.strip()[:60]}' before any report")
    return sections


def section(sections, name):
    found = [lines for label, lines in sections if label == name]
    if len(found) != 1:
        raise AcsentError(f"sta printed {len(found)} sections '{name}', one expected")
    return found[0]


def parse_startpoints(lines):
    """Endpoints scanned and each (endpoint, cell pin) where a path starts at a cell pin rather than at a port.

    A start on a register counts as a port where a clock launches the register's output, and is named by that
    output where none does. An endpoint printed as unconstrained (a clocked design) may have no path, and
    unconstrained_endpoints lists it.
    """
    count, starts, worst, endpoint = None, {}, {}, None
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        total = re.fullmatch(r"endpoints (\d+)", stripped)
        head = ENDPOINT.fullmatch(stripped)
        start = re.fullmatch(r"start (\S+) (port|pin)", stripped)
        register = re.fullmatch(r"start (\S+) register(?: (\S+)(?: clock (\S+))?)?", stripped)
        if total and count is None:
            count = int(total.group(1))
        elif head and count is not None:
            endpoint = head.group("endpoint")
            if endpoint in starts:
                raise AcsentError(f"sta listed the endpoint {endpoint} twice")
            if head.group("worst") is None and head.group("unconstrained") is None:
                raise AcsentError(f"sta timed no path to the endpoint {endpoint}")
            starts[endpoint], worst[endpoint] = {}, head.group("worst")
        elif start and endpoint is not None:
            starts[endpoint][start.group(1)] = (start.group(2), start.group(1))
        elif register and endpoint is not None:
            name, launch, clock = register.groups()
            starts[endpoint][name] = ("port" if clock else "pin", launch or name)
        else:
            raise AcsentError(f"sta printed a startpoint line that is not read: '{stripped[:70]}'")
    if not count:
        raise AcsentError("sta scanned no endpoint for startpoints")
    if len(starts) != count:
        raise AcsentError(f"sta listed the startpoints of {len(starts)} of {count} endpoints")
    for endpoint, found in starts.items():
        if not found:
            raise AcsentError(f"sta found no startpoint of {endpoint}")
        listed = set(found) | {launch for _, launch in found.values()}
        if worst[endpoint] is not None and worst[endpoint] not in listed:
            raise AcsentError(f"the worst path to {endpoint} starts at {worst[endpoint]}, "
                              f"which get_fanin does not list")
    return count, sorted({(endpoint, launch) for endpoint in starts
                          for kind, launch in starts[endpoint].values() if kind == "pin"})


def unconstrained_endpoints(lines):
    """Endpoints of a clocked design that no constrained path reaches, from the lines parse_startpoints reads."""
    return [match.group("endpoint") for match in (ENDPOINT.fullmatch(line.strip()) for line in lines)
            if match and match.group("unconstrained")]


def parse_paths(lines):
    """Paths of a report_checks text report, each from an input port through cell pins to an output port."""
    paths, current, points = [], None, []
    for line in lines:
        stripped = line.strip()
        if not stripped or PATH_HEADER.match(line):
            continue
        start = re.fullmatch(r"Startpoint: (\S+) \((.+)\)", stripped)
        end = re.fullmatch(r"Endpoint: (\S+) \((.+)\)", stripped)
        point = POINT.match(line)
        arrival = ARRIVAL.match(line)
        if start:
            if start.group(2) != "input port":
                raise AcsentError(f"sta: a path starts at {start.group(1)} ({start.group(2)}), not at an input port")
            current, points = {"launch": start.group(1)}, []
        elif end and current is not None:
            if end.group(2) != "output port":
                raise AcsentError(f"sta: a path ends at {end.group(1)} ({end.group(2)}), not at an output port")
            current["output"] = end.group(1)
        elif point and current is not None:
            points.append((point.group("what"), EDGES[point.group("edge")]))
        elif arrival and current is not None and "output" in current:
            paths.append(path_from_points(current["launch"], current["output"], points, float(arrival.group("time"))))
            current = None
        elif stripped == "No paths found.":
            raise AcsentError("sta found no path")
        else:
            raise AcsentError(f"sta printed a line that is not read: '{stripped[:70]}'")
    if current is not None:
        raise AcsentError(f"sta: the path from {current['launch']} has no arrival time")
    return paths


def point_pins(points):
    """(instance or None for a port, pin or port, edge) of each point of a path, the input external delay left out."""
    pins = []
    for what, edge in points:
        if what == "input external delay":
            continue
        port = re.fullmatch(r"(\S+) \((?:in|out)\)", what)
        pin = re.fullmatch(r"(\S+)/(\S+) \(\S+\)", what)
        if port:
            pins.append((None, port.group(1), edge))
        elif pin:
            pins.append((pin.group(1), pin.group(2), edge))
        else:
            raise AcsentError(f"sta: cannot read the path point '{what}'")
    return pins


def path_stages(inner, label, ends):
    """(instance, entry pin, exit pin) of each cell that the pins between a path's two ends pass through."""
    # a pin of the instance just left is an arc from that output port to another output of the cell
    stages, index = [], 0
    while index < len(inner):
        name, pin, _ = inner[index]
        if stages and name is not None and name == stages[-1][0]:
            stages.append((name, stages[-1][2], pin))
            index += 1
            continue
        if index + 1 >= len(inner):
            raise AcsentError(f"sta: the path from {label} does not run from {ends} through cells")
        other, exit, _ = inner[index + 1]
        if name is None or name != other:
            raise AcsentError(f"sta: the path from {label} enters {name} and leaves {other}")
        stages.append((name, pin, exit))
        index += 2
    return stages


def path_from_points(launch, output, points, arrival):
    pins = point_pins(points)
    if len(pins) < 4 or pins[0][:2] != (None, launch) or pins[-1][:2] != (None, output):
        raise AcsentError(f"sta: the path from {launch} to {output} does not run from port to port through cells")
    stages = path_stages(pins[1:-1], f"{launch} to {output}", "port to port")
    return TimedPath(launch, output, stages, arrival, pins[0][2], pins[-1][2])


def parse_register_paths(lines):
    """Paths of a report_checks text report from a flip-flop's clock pin to another flip-flop's data pin, each with
    its data arrival, required time and slack."""
    paths, current = [], None
    for line in lines:
        stripped = line.strip()
        if not stripped or REGISTER_HEADER.match(line):
            continue
        start = re.fullmatch(r"Startpoint: (.+)", stripped)
        end = re.fullmatch(r"Endpoint: (.+)", stripped)
        phase = current["phase"] if current else None
        if start or end:
            found = REGISTER.fullmatch((start or end).group(1))
            if not found:
                raise AcsentError(f"sta: a path {'starts' if start else 'ends'} at {(start or end).group(1)}, "
                                  "not at an edge-triggered flip-flop")
            if start and current is not None:
                raise AcsentError(f"sta: the path from {current['start'].group('name')} has no slack")
            if start:
                current = {"phase": "head", "start": found, "points": [], "required": []}
            elif phase == "head":
                current["end"] = found
                current["phase"] = "arrival"
            else:
                raise AcsentError(f"sta printed a line that is not read: '{stripped[:70]}'")
        elif phase == "arrival" and CLOCK_EDGE.match(line) and not current["points"]:
            current["clock_edge"] = CLOCK_EDGE.match(line).group("edge")
        elif phase in ("arrival", "required") and CLOCK_DELAY.match(line):
            continue
        elif phase == "arrival" and POINT.match(line):
            point = POINT.match(line)
            current["points"].append((point.group("what"), EDGES[point.group("edge")]))
        elif phase == "arrival" and ARRIVAL.match(line):
            current["arrival"] = float(ARRIVAL.match(line).group("time"))
            current["phase"] = "required"
        elif phase == "required" and CLOCK_EDGE.match(line) and "capture" not in current:
            continue
        elif phase == "required" and CAPTURE.match(line) and "capture" not in current:
            current["capture"] = CAPTURE.match(line).group("what")
        elif phase == "required" and SETUP.match(line):
            current["setup"] = -float(SETUP.match(line).group("delay"))
        elif phase == "required" and REQUIRED.match(line):
            current["required"].append(float(REQUIRED.match(line).group("time")))
        elif phase == "required" and ARRIVAL.match(line):
            if float(ARRIVAL.match(line).group("time")) != -current["arrival"]:
                raise AcsentError(f"sta: the path from {current['start'].group('name')} gives two arrival times")
        elif phase == "required" and SLACK.match(line):
            paths.append(register_path(current, float(SLACK.match(line).group("slack"))))
            current = None
        elif stripped == "No paths found.":
            raise AcsentError("sta found no path")
        else:
            raise AcsentError(f"sta printed a line that is not read: '{stripped[:70]}'")
    if current is not None:
        raise AcsentError(f"sta: the path from {current['start'].group('name')} has no slack")
    return paths


def register_path(found, slack):
    start, end = found["start"].group("name"), found["end"].group("name")
    label = f"{start} to {end}"
    missing = [key for key in ("clock_edge", "arrival", "capture", "setup") if key not in found]
    if missing or len(set(found["required"])) != 1 or len(found["required"]) != 2:
        raise AcsentError(f"sta: the path from {label} lacks its {', '.join(missing) or 'data required time'}")
    pins = point_pins(found["points"])
    if len(pins) < 3 or pins[0][0] != start or pins[1][0] != start or pins[-1][0] != end:
        raise AcsentError(f"sta: the path from {label} does not run from register to register through cells")
    if not found["capture"].startswith(f"{end}/"):
        raise AcsentError(f"sta: the setup check of the path from {label} is at {found['capture']}")
    stages = path_stages(pins[2:-1], label, "register to register")
    clock, edge = found["start"].group("clock"), found["clock_edge"]
    if edge != ("rise" if found["start"].group("edge") == "rising" else "fall") or pins[0][2] != edge:
        raise AcsentError(f"sta: the path from {label} is launched by a {edge} edge of {clock} at a "
                          f"{found['start'].group('edge')} edge-triggered flip-flop")
    return RegisterPath(clock, edge, f"{start}/{pins[0][1]}", f"{start}/{pins[1][1]}", f"{end}/{pins[-1][1]}", stages,
                        found["arrival"], pins[1][2], pins[-1][2], found["required"][0], found["setup"], slack)


def worst_paths(paths, count=PATH_COUNT, reported=REPORTED_PATHS):
    """The count slowest distinct pin sequences, slowest first."""
    if not paths:
        raise AcsentError("sta reported no path")
    slowest = {}
    for path in paths:
        key = (path.launch, tuple(path.through()), path.output)
        if key not in slowest or path.arrival > slowest[key].arrival:
            slowest[key] = path
    found = sorted(slowest.values(), key=lambda path: -path.arrival)
    if len(found) < count and len(paths) >= reported:
        raise AcsentError(f"{reported} reported paths hold only {len(found)} pin sequences, {count} wanted")
    return found[:count]


def parse_one_path(lines):
    paths = parse_paths(lines)
    if len(paths) != 1:
        raise AcsentError(f"sta reported {len(paths)} paths where one was asked for")
    return paths[0]


def parse_arrivals(sections, when):
    """Min and max arrival of each edge at every pin, from the sections 'arrival WHEN PIN'."""
    arrivals = {}
    prefix = f"arrival {when} "
    for label, lines in sections:
        if not label.startswith(prefix):
            continue
        content = [line for line in lines if line.strip()]
        match = ARRIVALS.match(content[0]) if len(content) == 1 else None
        if not match:
            raise AcsentError(f"sta: cannot read the arrivals at {label[len(prefix):]}: {' | '.join(content)[:70]}")
        arrivals[label[len(prefix):]] = {key: float(value) for key, value in match.groupdict().items()}
    if not arrivals:
        raise AcsentError(f"sta printed no arrivals {when} the SDF round trip")
    return arrivals


def sdf_change(before, after):
    """Largest change of a min or max arrival across the SDF round trip, as (ps, pin, which)."""
    if set(before) != set(after):
        differ = sorted(set(before) ^ set(after))
        raise AcsentError(f"arrivals before and after the SDF round trip are at different pins "
                          f"({', '.join(differ[:3])})")
    largest = (0.0, "", "")
    for pin in sorted(before):
        for key, value in before[pin].items():
            change = abs(after[pin][key] - value)
            if change > largest[0]:
                largest = (change, pin, key)
    return largest


def run_sta(script, environment, timeout=TIMEOUT, warnings=None):
    """OpenSTA's sections. A warning fails, unless a list is given for a scratch study, which keeps it there."""
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(STA, script)],
                             capture_output=True, text=True, timeout=timeout, env={**os.environ, **environment})
    except FileNotFoundError:
        raise AcsentError("sta (OpenSTA) not found")
    except subprocess.TimeoutExpired:
        raise AcsentError(f"sta did not finish {script} in {timeout} s")
    output, errors = run.stdout, run.stderr
    if warnings is not None:
        kept, output, errors = split_warnings(output, errors)
        warnings.extend(kept)
    if errors.strip():
        raise AcsentError(f"sta printed on standard error: {' | '.join(errors.strip().splitlines()[:5])}")
    return sta_sections(output, run.returncode)


def split_warnings(output, errors):
    """OpenSTA's numbered warnings, and its output and standard error without them."""
    kept = [line for line in (output + "\n" + errors).splitlines() if re.match(r"Warning \d+: ", line)]
    return (kept, "\n".join(line for line in output.splitlines() if line not in kept),
            "\n".join(line for line in errors.splitlines() if line not in kept))


def tcl_ports(ports):
    return "[get_ports {" + " ".join(ports) + "}]"


def cases_tcl(checks):
    """Each path timed in any state, then with its side inputs held at its sensitising state."""
    lines = []
    for check in checks:
        path = check.path
        route = " ".join(f"-through [get_pins {{{pin}}}]" for pin in path.through())
        route += f" -to {tcl_ports([path.output])} -path_delay max -unconstrained -fields {{input_pins}} -digits 3"
        lines.append(f"# path {check.number}, {path.label}")
        for edge in ("rise", "fall"):
            lines += [f'puts "acsent path {check.number} {edge} any"',
                      f"report_checks -{edge}_from {tcl_ports([path.launch])} {route}"]
        for value in (0, 1):
            held = [port for port, level in check.state.items() if level == value]
            if held:
                lines.append(f"set_case_analysis {value} {tcl_ports(held)}")
        for edge in ("rise", "fall"):
            lines += [f'puts "acsent path {check.number} {edge}"',
                      f"report_checks -{edge}_from {tcl_ports([path.launch])} {route}"]
        if check.state:
            lines.append(f"unset_case_analysis {tcl_ports(list(check.state))}")
        lines.append("")
    return "\n".join(lines)
