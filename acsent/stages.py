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

    def edges(self, polarity):
        return self.pull_down if polarity == "n" else self.pull_up


def find_stages(topology):
    """Channel-connected stages: transistors joined through source and drain, cut at the supplies."""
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
            raise AcsentError(f"{topology.cell}: transistor {device.name} joins the supplies directly")
        groups.setdefault(merge.find(channel[0]), []).append(device)
    all_gates = {d.gate for d in topology.transistors}
    stages = []
    for devices in groups.values():
        nets = sorted({n for d in devices for n in (d.drain, d.source) if n not in SUPPLIES})
        outputs = [n for n in nets if n in all_gates or n in topology.outputs]
        if not outputs:
            raise AcsentError(f"{topology.cell}: stage on {', '.join(nets)} drives nothing")
        stage = Stage(0, nets, outputs, sorted({d.gate for d in devices}))
        for device in devices:
            stage.edges(device.polarity).append(device)
        stages.append(stage)
    return order_stages(topology, stages)


def order_stages(topology, stages):
    driver = {net: stage for stage in stages for net in stage.outputs}
    ordered, done, visiting = [], set(), set()

    def visit(stage):
        key = id(stage)
        if key in done:
            return
        if key in visiting:
            raise AcsentError(f"{topology.cell}: stages form a loop through {', '.join(stage.outputs)}; sequential cells are not handled")
        visiting.add(key)
        for gate in stage.gates:
            if gate in driver:
                visit(driver[gate])
            elif gate not in topology.inputs and gate not in SUPPLIES:
                raise AcsentError(f"{topology.cell}: gate net {gate} is neither an input nor driven by a stage")
        visiting.discard(key)
        done.add(key)
        ordered.append(stage)

    for stage in sorted(stages, key=lambda s: s.nets):
        visit(stage)
    for index, stage in enumerate(ordered):
        stage.index = index
    return ordered
