from dataclasses import dataclass, field

from acsent.errors import AcsentError
from acsent.netlist import UnionFind

SUPPLIES = ("VDD", "VSS")


@dataclass
class Stage:
    index: int
    nets: list
    outputs: list
    gates: list
    pull_down: list = field(default_factory=list)
    pull_up: list = field(default_factory=list)
    # the settled level of each net of a loop with no input in its fan-in, which replaces switch-level evaluation
    constant: dict = None

    def edges(self, polarity):
        return self.pull_down if polarity == "n" else self.pull_up

    @property
    def devices(self):
        return self.pull_down + self.pull_up


@dataclass
class DecapGroup:
    """A channel-connected group that reaches no signal port, set aside from stages and logic."""
    nets: list
    devices: list

    def as_json(self):
        return {"nets": self.nets, "devices": self.devices}


@dataclass
class Groups:
    stages: list
    set_aside: list


class PhysicalCell(AcsentError):
    """A cell whose every channel-connected group is set aside: it has no signal pin."""


class StorageLoop(AcsentError):
    """Stages in a loop fed by an input: a cell that stores a value, which acsent.sequential reads."""


class UnsettledLoop(AcsentError):
    """Stages in a loop with no input in their fan-in, whose levels an operating point settles."""

    def __init__(self, cell, stages):
        self.cell = cell
        self.stages = stages
        self.nets = sorted({net for stage in stages for net in stage.outputs})
        super().__init__(f"{cell}: stages on {', '.join(self.nets)} form a loop with no input in its fan-in, "
                         "which only an operating point settles")


def channel_groups(topology):
    merge = UnionFind()
    for device in topology.transistors:
        for node in (device.drain, device.source):
            if node not in SUPPLIES:
                merge.find(node)
        if device.drain not in SUPPLIES and device.source not in SUPPLIES:
            merge.union(device.drain, device.source)
    groups = {}
    for device in topology.transistors:
        channel = [n for n in (device.drain, device.source) if n not in SUPPLIES]
        if not channel:
            if device.drain != device.source:
                raise AcsentError(f"{topology.cell}: transistor {device.name} joins VDD and VSS directly")
            # a device whose drain and source share one rail is a capacitor between the rails
            groups[("rail", device.name)] = [device]
            continue
        groups.setdefault(merge.find(channel[0]), []).append(device)
    return list(groups.values())


def split_groups(topology):
    """Channel-connected groups, with those that reach no signal port through channels or gates set aside."""
    groups = channel_groups(topology)
    linked = UnionFind()
    for number, devices in enumerate(groups):
        linked.find(("group", number))
        for device in devices:
            for net in (device.drain, device.source, device.gate):
                if net not in SUPPLIES:
                    linked.union(("net", net), ("group", number))
    signal = set(topology.inputs) | set(topology.outputs)
    reaching = {linked.find(("net", port)) for port in signal if ("net", port) in linked.parent}
    kept, set_aside = [], []
    for number, devices in enumerate(groups):
        if linked.find(("group", number)) in reaching:
            kept.append(devices)
        else:
            nets = sorted({n for d in devices for n in (d.drain, d.source) if n not in SUPPLIES})
            set_aside.append(DecapGroup(nets, sorted(d.name for d in devices)))
    return kept, sorted(set_aside, key=lambda g: g.nets)


def find_stages(topology, constants=None):
    """Channel-connected stages: transistors joined through source and drain, cut at the supplies, in the order in
    which they evaluate."""
    return cell_groups(topology, constants).stages


def cell_groups(topology, constants=None):
    kept, set_aside = split_groups(topology)
    if not kept:
        names = ", ".join(d for g in set_aside for d in g.devices)
        raise PhysicalCell(f"{topology.cell}: a physical cell with no signal pin: every channel-connected group "
                           f"({names}) reaches no signal port")
    return Groups(order_stages(topology, build_stages(topology, kept), constants or {}), set_aside)


def build_stages(topology, kept):
    """A stage of each kept group, its outputs the nets that are gates or output ports."""
    all_gates = {d.gate for devices in kept for d in devices}
    stages = []
    for devices in kept:
        nets = sorted({n for d in devices for n in (d.drain, d.source) if n not in SUPPLIES})
        outputs = [n for n in nets if n in all_gates or n in topology.outputs]
        if not outputs:
            raise AcsentError(f"{topology.cell}: stage on {', '.join(nets)} drives nothing")
        stage = Stage(0, nets, outputs, sorted({d.gate for d in devices}))
        for device in devices:
            stage.edges(device.polarity).append(device)
        stages.append(stage)
    return stages


def driven(stage, net):
    """Whether a channel path joins net to a rail without passing another of the stage's signal nets."""
    others = set(stage.outputs) - {net}
    seen, frontier = {net}, [net]
    while frontier:
        node = frontier.pop()
        for device in stage.devices:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here != node or there in seen or there in others:
                    continue
                if there in SUPPLIES:
                    return True
                seen.add(there)
                frontier.append(there)
    return False


def strong_components(nodes, successors):
    """Tarjan's strongly connected components, each a list of nodes."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in successors[node]:
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            component = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                component.append(member)
                if member == node:
                    break
            found.append(component)

    for node in nodes:
        if node not in index:
            visit(node)
    return found


def order_stages(topology, stages, constants):
    cell = topology.cell
    driver = {}
    for number, stage in enumerate(stages):
        for net in stage.outputs:
            # a port in a channel that no rail reaches past another signal net is driven from outside the cell
            if net in topology.ports and not driven(stage, net):
                continue
            driver[net] = number
    inputs = set(topology.inputs) | {n for s in stages for n in s.outputs if n in topology.ports and n not in driver}
    for stage in stages:
        for gate in stage.gates:
            if gate not in driver and gate not in inputs and gate not in SUPPLIES:
                raise AcsentError(f"{cell}: gate net {gate} is neither an input nor driven by a stage")
    feeds = {number: list(dict.fromkeys(driver[g] for g in stage.gates if g in driver))
             for number, stage in enumerate(stages)}
    components = strong_components(sorted(range(len(stages)), key=lambda n: stages[n].nets), feeds)
    fed_by_input = {}
    ordered = []
    # Tarjan's algorithm gives each component after every component that feeds it
    for component in components:
        members = [stages[n] for n in sorted(component, key=lambda n: stages[n].nets)]
        from_input = any(g in inputs for s in members for g in s.gates) or \
            any(fed_by_input[driver[g]] for s in members for g in s.gates if g in driver and driver[g] not in component)
        for number in component:
            fed_by_input[number] = from_input
        looped = len(component) > 1 or component[0] in feeds[component[0]]
        if not looped:
            ordered.append(members[0])
            continue
        nets = sorted({n for s in members for n in s.outputs})
        if not from_input:
            if not all(net in constants for net in nets):
                raise UnsettledLoop(cell, members)
            ordered.append(settled_stage(members, {net: constants[net] for net in nets}))
            continue
        if len(component) == 1:
            raise AcsentError(f"{cell}: the stage on {', '.join(nets)} feeds its own gates (a device's gate on its own "
                              "channel); only static complementary CMOS is characterised")
        raise StorageLoop(f"{cell}: stages on {', '.join(nets)} form a storage loop, which holds a value; a cell "
                          "that stores a value has no combinational logic")
    for stage in ordered:
        if stage.constant is not None:
            continue
        signal = set(stage.outputs)
        for device in stage.devices:
            if device.drain in signal and device.source in signal:
                raise AcsentError(f"{cell}: {device.name} is a channel between {device.drain} and {device.source}, "
                                  "two signal nets (pass-transistor logic); only static complementary CMOS is "
                                  "characterised")
    for stage in ordered:
        if stage.constant is None:
            check_complementary(cell, stage)
    for index, stage in enumerate(ordered):
        stage.index = index
    return ordered


def check_complementary(cell, stage):
    """Every pFET on a path of pFETs to VDD and touching no VSS, every nFET on a path of nFETs to VSS and touching no
    VDD: a device placed otherwise cannot pull its net the way its type does."""
    pulled = {}
    for polarity, rail, other in (("p", "VDD", "VSS"), ("n", "VSS", "VDD")):
        devices = stage.edges(polarity)
        reached, frontier = {rail}, [rail]
        while frontier:
            node = frontier.pop()
            for device in devices:
                for here, there in ((device.drain, device.source), (device.source, device.drain)):
                    if here == node and there not in reached and there not in SUPPLIES:
                        reached.add(there)
                        frontier.append(there)
        pulled[polarity] = reached
        kind = "pFET" if polarity == "p" else "nFET"
        for device in devices:
            if other in (device.drain, device.source):
                raise AcsentError(f"{cell}: {kind} {device.name} ({device.where or 'no line'}) joins {other}, where a "
                                  f"{kind} can only pull a net towards {rail}; not complementary CMOS")
            if device.drain not in reached and device.source not in reached:
                raise AcsentError(f"{cell}: {kind} {device.name} ({device.where or 'no line'}) has no path of {kind}s "
                                  f"to {rail}; not complementary CMOS")
    # a net inside the stage that pFETs join to VDD and nFETs to VSS lets a path of both types join the rails
    mixed = sorted((pulled["p"] & pulled["n"]) - set(stage.outputs))
    if mixed:
        raise AcsentError(f"{cell}: {mixed[0]} is joined to VDD by pFETs and to VSS by nFETs without being a stage "
                          "output, so a path of both types joins the rails; not complementary CMOS")


def settled_stage(members, levels):
    stage = Stage(0, sorted({n for s in members for n in s.nets}), sorted(levels),
                  sorted({g for s in members for g in s.gates}), constant=levels)
    for member in members:
        stage.pull_down.extend(member.pull_down)
        stage.pull_up.extend(member.pull_up)
    return stage
