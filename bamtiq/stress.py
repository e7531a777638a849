# ----------------------------------------------------------------------------
# stress.py : worst terminal voltages of every kit MOS
# ----------------------------------------------------------------------------
"""Flattens the project's subcircuits and finds each MOS's worst voltage.

A device's stress is the largest of |Vgs|, |Vgd|, |Vgb| and |Vds| over the
run. lv devices are held to 1.65 V and hv devices to 3.3 V elsewhere.
"""
import re

import numpy

from bamtiq.measure import MeasurementError

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
GROUND = {"0", "gnd"}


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
    """Yield (path, flavour, kind, [d, g, s, b]) for every kit MOS under top."""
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
        elif model in table:
            inner_ports = table[model][0]
            if len(inner_ports) != len(mapped):
                raise MeasurementError(f"{path}: {len(mapped)} nodes for {len(inner_ports)} ports of {model}")
            yield from flatten(table, model, f"{path}.", dict(zip(inner_ports, mapped)))


def worst(devices, data):
    """Worst stress by flavour: {'lv': (volts, device), 'hv': (volts, device)}."""
    result = {"lv": (0.0, ""), "hv": (0.0, "")}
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
        return numpy.real(data[key])

    count = 0
    for path, flavour, _, (drain, gate, source, bulk) in devices:
        d, g, s, b = wave(drain), wave(gate), wave(source), wave(bulk)
        peak = max(numpy.max(numpy.abs(g - s)), numpy.max(numpy.abs(g - d)),
                   numpy.max(numpy.abs(g - b)), numpy.max(numpy.abs(d - s)))
        count += 1
        if peak > result[flavour][0]:
            result[flavour] = (float(peak), path)
    if count == 0:
        raise MeasurementError("no kit MOS found under the top cell")
    return result
