"""SPICE netlists of kowhai_core: Magic's flat extraction and the hierarchical schematic."""

import math
import os
import re
from collections import namedtuple

Device = namedtuple("Device", "name nets model params")
Wire = namedtuple("Wire", "name first second farads")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
MOS = re.compile(r"__[np]fet_")


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def logical_lines(path):
    """(line number, lower-case tokens) with comments dropped and + continuations joined."""
    try:
        with open(path) as handle:
            raw = handle.readlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = []
    for number, text in enumerate(raw, start=1):
        text = text.split(";")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1].extend(text[1:].split())
            continue
        lines.append((number, text.split()))
    return lines


def element(path, number, tokens):
    """A device line: name, nets, then a model and key=value parameters."""
    words = [token for token in tokens[1:] if "=" not in token]
    if len(words) < 3 or any("=" in token for token in tokens[1:len(words) + 1]):
        raise NetlistError(f"{path}:{number}: expected nets and a model before the parameters")
    params = {}
    for token in tokens[len(words) + 1:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"{path}:{number}: {token!r} is not a parameter")
        try:
            params[key] = spice_number(value)
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: {error}")
    return Device(tokens[0], words[:-1], words[-1], params)


def wire(path, number, tokens):
    if not tokens[0].startswith("cw"):
        raise NetlistError(f"{path}:{number}: capacitor {tokens[0]} is not one of Magic's wiring (Cw) lines")
    if len(tokens) != 4:
        raise NetlistError(f"{path}:{number}: a wiring capacitor takes two nets and a value")
    try:
        farads = spice_number(tokens[3])
    except ValueError as error:
        raise NetlistError(f"{path}:{number}: {error}")
    if farads < 0:
        raise NetlistError(f"{path}:{number}: negative capacitance")
    if tokens[1] == tokens[2]:
        raise NetlistError(f"{path}:{number}: both ends on {tokens[1]}")
    return Wire(tokens[0], tokens[1], tokens[2], farads)


def read_extracted(path, cell):
    """Ports, devices and wiring capacitors of the flat subcircuit cell."""
    ports, devices, wires = None, [], []
    inside = done = False
    for number, tokens in logical_lines(path):
        if tokens[0] == ".subckt":
            if inside or done or len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: unexpected .subckt")
            if tokens[1] != cell:
                raise NetlistError(f"{path}:{number}: subcircuit {tokens[1]}, expected {cell}")
            ports, inside = tokens[2:], True
        elif tokens[0] == ".ends":
            if not inside:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt")
            inside, done = False, True
        elif not inside:
            raise NetlistError(f"{path}:{number}: {tokens[0]} outside the subcircuit")
        elif tokens[0].startswith("x"):
            devices.append(element(path, number, tokens))
        elif tokens[0].startswith("c"):
            wires.append(wire(path, number, tokens))
        else:
            raise NetlistError(f"{path}:{number}: cannot read element {tokens[0]}")
    if not done:
        raise NetlistError(f"{path}: no complete subcircuit {cell}")
    return ports, devices, wires


def read_subcircuits(path, found=None, seen=None):
    """Subcircuit definitions of a file and of the files that it includes."""
    found = {} if found is None else found
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return found
    seen.add(real)
    current = None
    for number, tokens in logical_lines(path):
        if tokens[0] == ".include":
            if len(tokens) != 2:
                raise NetlistError(f"{path}:{number}: .include takes one file")
            name = tokens[1].strip("\"'")
            read_subcircuits(os.path.join(os.path.dirname(path), name), found, seen)
        elif tokens[0] == ".subckt":
            if current or len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: unexpected .subckt")
            current = tokens[1]
            if current in found:
                raise NetlistError(f"{path}:{number}: subcircuit {current} defined twice")
            found[current] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            if not current:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt")
            current = None
        elif tokens[0].startswith("."):
            continue
        elif not current:
            raise NetlistError(f"{path}:{number}: {tokens[0]} outside a subcircuit")
        elif tokens[0][0] in "xcr":
            found[current][1].append(element(path, number, tokens))
        else:
            raise NetlistError(f"{path}:{number}: cannot read element {tokens[0]}")
    if current:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    return found


def flatten(path, cell):
    """Devices of cell, named by instance path (xin.xmtp); inner nets named as Magic names them (xin_ptail)."""
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    flat = []

    def expand(name, instances, mapping):
        if len(instances) > 20:
            raise NetlistError(f"{path}: subcircuit {name} contains itself")
        prefix = "".join(instance + "_" for instance in instances)
        for device in subcircuits[name][1]:
            nets = [mapping.get(net, prefix + net) for net in device.nets]
            path_name = ".".join(instances + [device.name])
            if device.model in subcircuits:
                inner_ports = subcircuits[device.model][0]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"{path}: {path_name} has {len(nets)} nets, "
                                       f"{device.model} takes {len(inner_ports)}")
                expand(device.model, instances + [device.name], dict(zip(inner_ports, nets)))
            else:
                flat.append(Device(path_name, nets, device.model, device.params))

    top_ports = subcircuits[cell][0]
    expand(cell, [], {port: port for port in top_ports})
    return top_ports, flat


def junction_areas(devices):
    """Sum of ad on each drain net and as on each source net, in um2."""
    areas = {}
    for device in devices:
        if not MOS.search(device.model):
            continue
        if len(device.nets) != 4:
            raise NetlistError(f"{device.name}: a MOS takes four nets")
        for net, key in ((device.nets[0], "ad"), (device.nets[2], "as")):
            if key not in device.params:
                raise NetlistError(f"{device.name}: no {key}")
            areas[net] = areas.get(net, 0.0) + device.params[key]
    return areas
