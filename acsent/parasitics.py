import os
import re
import time
from dataclasses import dataclass

from acsent.design import CONSTANTS
from acsent.errors import AcsentError
from acsent.liberty import flow_home

WIRE_MICRONS_PER_FANOUT = 10.0


@dataclass
class WireModel:
    layer: str
    ohm_per_micron: float
    ff_per_micron: float
    microns_per_fanout: float
    source: str

    def parasitics(self, fanout):
        """(length in um, resistance in ohm, capacitance in fF) of a net with this many loads."""
        length = self.microns_per_fanout * fanout
        return length, self.ohm_per_micron * length, self.ff_per_micron * length


def read_wire_model(platform=None, microns_per_fanout=WIRE_MICRONS_PER_FANOUT):
    """Resistance and capacitance per micron of the platform's lowest routing layer."""
    platform = platform or os.path.join(flow_home(), "platforms", "asap7")
    config, rc = os.path.join(platform, "config.mk"), os.path.join(platform, "setRC.tcl")
    texts = {}
    for path in (config, rc):
        if not os.path.exists(path):
            raise AcsentError(f"{path}: platform file not found")
        with open(path) as handle:
            texts[path] = handle.read()
    layer = re.search(r"^\s*export\s+MIN_ROUTING_LAYER\s*\??=\s*(\S+)", texts[config], re.M)
    if not layer:
        raise AcsentError(f"{config}: no MIN_ROUTING_LAYER")
    values = re.search(rf"^\s*set_layer_rc\s+-layer\s+{re.escape(layer.group(1))}\s+-resistance\s+(\S+)"
                       rf"\s+-capacitance\s+(\S+)\s*$", texts[rc], re.M)
    if not values:
        raise AcsentError(f"{rc}: no set_layer_rc for {layer.group(1)}")
    # setRC.tcl is in the kit's Liberty units per micron, kilohm and femtofarad
    source = rc
    home = os.environ.get("FLOW_HOME")
    if home and os.path.abspath(rc).startswith(os.path.abspath(home) + os.sep):
        source = os.path.join("$FLOW_HOME", os.path.relpath(rc, home))
    return WireModel(layer.group(1), float(values.group(1)) * 1000, float(values.group(2)), microns_per_fanout,
                     source)


def net_connections(netlist, functions):
    """Driver and loads of every net that has a load, each as (instance or None for a port, pin or port)."""
    nets = {port: {"driver": (None, port), "loads": []} for port in netlist.inputs}
    for instance in netlist.instances:
        for pin in functions[instance.cell].outputs:
            nets[instance.pins[pin]] = {"driver": (instance.name, pin), "loads": []}
    for instance in netlist.instances:
        for pin in functions[instance.cell].inputs:
            # a tied input has no wire
            if instance.pins[pin] not in CONSTANTS:
                nets[instance.pins[pin]]["loads"].append((instance.name, pin))
    for port in netlist.outputs:
        nets[port]["loads"].append((None, port))
    return {net: entry for net, entry in nets.items() if entry["loads"]}


def wire_parasitics(netlist, functions, wire):
    """One lumped wire a net: its resistance from the driver to a far node that holds its capacitance and loads."""
    return {net: (entry, *wire.parasitics(len(entry["loads"])))
            for net, entry in net_connections(netlist, functions).items()}


def spef_node(node):
    instance, pin = node
    return pin if instance is None else f"{instance}:{pin}"


def spef_connection(node, driver):
    instance, pin = node
    if instance is None:
        return f"*P {pin} {'I' if driver else 'O'}"
    return f"*I {instance}:{pin} {'O' if driver else 'I'}"


def spef_text(netlist, parasitics, wire):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{netlist.top}"', f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y")}"',
             '*VENDOR "acsent"', '*PROGRAM "acsent paths"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "",
             f"// {wire.microns_per_fanout:g} um of {wire.layer} a fanout, {wire.ohm_per_micron:g} ohm/um and "
             f"{wire.ff_per_micron:g} fF/um from {wire.source}", "", "*PORTS"]
    lines += [f"{port} I" for port in netlist.inputs] + [f"{port} O" for port in netlist.outputs]
    for net, (entry, _, resistance, capacitance) in parasitics.items():
        far = f"{net}:1"
        lines += ["", f"*D_NET {net} {capacitance:.6f}", "*CONN", spef_connection(entry["driver"], True)]
        lines += [spef_connection(load, False) for load in entry["loads"]]
        lines += ["*CAP", f"1 {far} {capacitance:.6f}", "*RES",
                  f"1 {spef_node(entry['driver'])} {far} {resistance:.6f}"]
        lines += [f"{number} {far} {spef_node(load)} 0" for number, load in enumerate(entry["loads"], 2)]
        lines.append("*END")
    return "\n".join(lines) + "\n"
