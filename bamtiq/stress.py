# ----------------------------------------------------------------------------
# stress.py : worst terminal and junction voltages of kit devices
# ----------------------------------------------------------------------------
"""Flattens the project's subcircuits and finds each device's worst voltage.

A MOS's stress is the largest of |Vgs|, |Vgd|, |Vgb| and |Vds| over the
run. lv devices are held to 1.65 V and hv devices to 3.3 V elsewhere.

Forward bias is the largest voltage across a junction in its forward
direction: bulk above drain or source for an NMOS, drain or source above
bulk for a PMOS, and anode above cathode for the kit's diodes and wells.
"""
import re

import numpy

from bamtiq.measure import MeasurementError

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
GROUND = {"0", "gnd"}

# kit diode subcircuits: (anode, cathode) terminal indices of each junction
DIODES = {
    "isolbox": [(0, 1), (2, 1)],    # isolated p-well to NWell ring, substrate to ring
    "dantenna": [(0, 1)],
    "dpantenna": [(0, 1)],
}


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Subcircuit name -> (ports, instance list of (name, nodes, model))."""
    table = {}
    current = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
            table[current[0]] = (current[1], current[2])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if not plain:
                raise MeasurementError(f"instance without a model: {line}")
            current[2].append((words[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower()))
    return table


def flatten(table, top, prefix, ports_to_nodes):
    """Yield (path, flavour, kind, nodes) for every kit MOS and diode under top.

    A MOS has flavour lv or hv, kind nmos or pmos and nodes [d, g, s, b]. A
    kit diode has flavour diode, its model as kind and its terminals as nodes.
    """
    ports, instances = table[top]
    for name, nodes, model in instances:
        mapped = []
        for node in nodes:
            if node in GROUND:
                mapped.append("0")
            elif node in ports_to_nodes:
                mapped.append(ports_to_nodes[node])
            else:
                mapped.append(f"{prefix}{node}")
        path = f"{prefix}{name}"
        match = MOS.match(model)
        if match:
            if len(mapped) != 4:
                raise MeasurementError(f"{path} has {len(mapped)} terminals")
            yield path, match.group(1).lower(), match.group(2).lower(), mapped
        elif model in DIODES:
            needed = 1 + max(max(pair) for pair in DIODES[model])
            if len(mapped) != needed:
                raise MeasurementError(f"{path} has {len(mapped)} terminals, {model} has {needed}")
            yield path, "diode", model, mapped
        elif model in table:
            inner_ports = table[model][0]
            if len(inner_ports) != len(mapped):
                raise MeasurementError(f"{path}: {len(mapped)} nodes for {len(inner_ports)} ports of {model}")
            yield from flatten(table, model, f"{path}.", dict(zip(inner_ports, mapped)))


def _waves(data):
    """Node name -> real trace, with a zero trace for ground."""
    zero = None

    def wave(node):
        nonlocal zero
        if node == "0":
            if zero is None:
                zero = numpy.zeros_like(numpy.real(next(iter(data.values()))))
            return zero
        key = f"v({node})"
        if key not in data:
            raise MeasurementError(f"node {node} was not saved")
        trace = numpy.real(data[key])
        if not numpy.all(numpy.isfinite(trace)):
            raise MeasurementError(f"node {node} holds a value that is not finite")
        return trace

    return wave


def worst(devices, data):
    """Worst stress by flavour: {'lv': (volts, device), 'hv': (volts, device)}."""
    result = {"lv": (0.0, ""), "hv": (0.0, "")}
    wave = _waves(data)
    count = 0
    for path, flavour, _, nodes in devices:
        if flavour not in result:
            continue
        d, g, s, b = (wave(node) for node in nodes)
        peak = max(numpy.max(numpy.abs(g - s)), numpy.max(numpy.abs(g - d)),
                   numpy.max(numpy.abs(g - b)), numpy.max(numpy.abs(d - s)))
        count += 1
        if peak > result[flavour][0]:
            result[flavour] = (float(peak), path)
    if count == 0:
        raise MeasurementError("no kit MOS found under the top cell")
    return result


def junctions(kind, nodes):
    """(anode, cathode) node pairs of a device's junctions."""
    if kind == "nmos":
        drain, _, source, bulk = nodes
        return [(bulk, drain), (bulk, source)]
    if kind == "pmos":
        drain, _, source, bulk = nodes
        return [(drain, bulk), (source, bulk)]
    if kind in DIODES:
        return [(nodes[anode], nodes[cathode]) for anode, cathode in DIODES[kind]]
    raise MeasurementError(f"no junctions known for {kind}")


def forward(devices, data):
    """Worst forward bias of any junction: (volts, device)."""
    wave = _waves(data)
    result = None
    for path, _, kind, nodes in devices:
        for anode, cathode in junctions(kind, nodes):
            peak = float(numpy.max(wave(anode) - wave(cathode)))
            if result is None or peak > result[0]:
                result = (peak, path)
    if result is None:
        raise MeasurementError("no junction found under the top cell")
    return result
