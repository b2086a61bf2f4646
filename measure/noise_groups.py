"""Noise shares by block"""

import os
import re
from collections import namedtuple

import numpy as np

from model.topology import NOISE_GROUPS, TOPOLOGY
from .errors import MeasurementError
from .spice_value import spice_value

# Filter groups by instance path
FILTER_GROUPS = (
    (("rsp",), "source"),
    (("rsn",), "source"),
    *((("rb" + str(bit),), "code_pins") for bit in range(6)),
    *((("x1", "xcore", name.lower()), NOISE_GROUPS[kind]) for name, kind, *_ in TOPOLOGY
      if kind in NOISE_GROUPS),
    (("x1", "xcore", "xb"), "bias_dac"),
    (("x1", "xcore", "xd"), "bias_dac"),
)
GYRATOR_PATH = ("x1", "xcore", "xgy")
CELL_GROUPS = {"gm_core": "gyrator_cores", "cmfb": "cmfb"}

DevicePart = namedtuple("DevicePart", "total parts")
Element = namedtuple("Element", "name nodes ref params")
Subckt = namedtuple("Subckt", "ports elements")

_REL_TOL = 1e-6


def _close(a, b):
    return abs(a - b) <= _REL_TOL * max(abs(a), abs(b), 1e-300)


def device_densities(vectors):
    """Split a noise1 plot at one frequency into each device's output density (V/rtHz)

    ``vectors`` maps every name of the plot to its value. A device's own vector is
    ``onoise.m.PATH`` or ``onoise_NAME``, and its generators add ``.PART`` or ``_PART``. Every
    device must equal the root-sum-square of its generators, and the devices that of
    ``onoise_spectrum``; anything else raises.
    """
    if not vectors:
        raise MeasurementError("noise plot: no vectors")

    # Read the densities
    values = {}
    for name, value in vectors.items():
        value = float(value)
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"noise plot: {name} = {value!r} is not a noise density")
        values[name.lower()] = value
    if "onoise_spectrum" not in values:
        raise MeasurementError("noise plot: no onoise_spectrum (run noise with a summary count)")
    names = [n for n in values if n.startswith(("onoise.", "onoise_")) and n != "onoise_spectrum"]
    if not names:
        raise MeasurementError("noise plot: no device vectors (give noise its summary count)")

    # Devices and their generators
    found = {}
    for name in names:
        parent = re.sub(r"[._][^._]+$", "", name)
        if parent in values and parent != name and parent.startswith(("onoise.", "onoise_")):
            found.setdefault(parent, DevicePart(values[parent], {}))
            found[parent].parts[name[len(parent) + 1:]] = values[name]
        else:
            found.setdefault(name, DevicePart(values[name], {}))

    # Check the generators
    out = {}
    for name, device in found.items():
        if device.parts:
            rss = np.sqrt(sum(v * v for v in device.parts.values()))
            if not _close(rss, device.total):
                raise MeasurementError(
                    f"noise plot: {name} is {device.total:.6g} but its generators give {rss:.6g}")
        out[re.sub(r"^onoise[._]", "", name)] = device.total

    # Check the sum
    total = np.sqrt(sum(v * v for v in out.values()))
    if not _close(total, values["onoise_spectrum"]):
        raise MeasurementError(
            f"noise plot: the devices give {total:.6g} V/rtHz against onoise_spectrum "
            f"{values['onoise_spectrum']:.6g}")
    return out


def flicker_fraction(vectors):
    """Fraction of the output noise power that comes from 1/f generators (``1overf`` parts)"""
    values = {k.lower(): float(v) for k, v in vectors.items()}
    total = values.get("onoise_spectrum")
    if not total:
        raise MeasurementError("noise plot: no onoise_spectrum")
    flicker = sum(v * v for k, v in values.items() if re.search(r"[._]1overf$", k))
    return flicker / (total * total)


def device_path(device):
    """Instance path of a device name: ``m.x1.xcore.xd0.msky130...`` gives (x1, xcore, xd0, msky130...)"""
    parts = device.lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if not all(parts):
        raise MeasurementError(f"noise plot: {device!r} is not a device name")
    return tuple(parts)


def group_powers(densities, roles, rules=FILTER_GROUPS, gyrator=GYRATOR_PATH):
    """Noise power of each group at the output, from each device's density

    ``rules`` places a device by the start of its instance path. Below ``gyrator`` the device is
    placed by ``roles``, which maps each element of the gyrator's subcircuit to its group. A
    device that no rule places, or a group that gets no device, raises.
    """
    if not densities:
        raise MeasurementError("no device noise to group")
    powers = {group: 0.0 for _, group in rules}
    powers.update({group: 0.0 for group in sorted(set(roles.values()))})
    counts = dict.fromkeys(powers, 0)

    # Place each device
    for device, density in densities.items():
        path = device_path(device)
        group = None
        if path[:len(gyrator)] == tuple(gyrator) and len(path) > len(gyrator):
            group = roles.get(path[len(gyrator)])
        else:
            for prefix, name in rules:
                if path[:len(prefix)] == tuple(prefix):
                    group = name
                    break
        if group is None:
            raise MeasurementError(f"noise of {device} is not placed in any group")
        powers[group] += density * density
        counts[group] += 1

    # Check for empty groups
    empty = sorted(group for group, count in counts.items() if count == 0)
    if empty:
        raise MeasurementError(f"no device noise in group(s) {', '.join(empty)}")
    return powers


def shares_pct(powers):
    """Each group's share of the summed power, in percent"""
    total = sum(powers.values())
    if not total > 0:
        raise MeasurementError("the groups hold no noise power")
    return {group: 100.0 * power / total for group, power in powers.items()}


def read_subckts(path):
    """Every subcircuit of a SPICE netlist: {name: Subckt(ports, elements)}, names in lower case"""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        raw = handle.read().splitlines()

    # Join continuation lines
    lines = []
    for number, line in enumerate(raw, 1):
        text = line.split("$ ")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    # Collect the subcircuits
    out, current, name = {}, None, None
    for number, text in lines:
        words = text.lower().split()
        where = f"{path}:{number}"
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasurementError(f"{where}: unexpected .subckt")
            name = words[1]
            current = Subckt(tuple(w for w in words[2:] if "=" not in w), [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(f"{where}: .ends outside a subcircuit")
            out[name] = current
            current = None
        elif current is not None and words[0][0] in "xmrc":
            # Nodes and parameters
            plain = [w for w in words[1:] if "=" not in w]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, token = word.partition("=")
                    params[key] = token
            if words[0][0] == "x":
                if len(plain) < 2:
                    raise MeasurementError(f"{where}: instance with no subcircuit")
                current.elements.append(Element(words[0], tuple(plain[:-1]), plain[-1], params))
            else:
                current.elements.append(Element(words[0], tuple(plain[:4]), plain[-1], params))
    if current is not None:
        raise MeasurementError(f"{path}: subcircuit {name} has no .ends")
    return out


def _mos(element):
    return "fet" in element.ref and len(element.nodes) == 4


def _finger(element, where):
    """(model, finger width, length) of a MOS element, in the netlist's own units"""
    for key in ("w", "l"):
        if key not in element.params:
            raise MeasurementError(f"{where}: {element.name} has no {key}=")
    fingers = spice_value(element.params.get("nf", "1"), where)
    width = spice_value(element.params["w"], where) / fingers
    return element.ref, width, spice_value(element.params["l"], where)


def _templates(schematic, cells, where):
    """Every finger of the gyrator's schematic: (cell, size, gate, body, drain and source)"""
    # Named gyrator nets
    named = set(schematic.ports)
    for element in schematic.elements:
        named.update(element.nodes)

    # Fingers of each cell instance
    out = []
    for element in schematic.elements:
        if element.ref not in cells:
            continue
        cell = cells[element.ref]
        if len(element.nodes) != len(cell.ports):
            raise MeasurementError(f"{where}: {element.name} has {len(element.nodes)} nodes, "
                                   f"{element.ref} {len(cell.ports)} ports")
        net = dict(zip(cell.ports, element.nodes))
        for device in cell.elements:
            if not _mos(device):
                continue
            drain, gate, source, body = (net.get(n) for n in device.nodes)
            out.append((element.ref, _finger(device, where), gate, body, (drain, source)))
    return out, named


def _same_size(a, b):
    return a[0] == b[0] and all(abs(x - y) <= 1e-3 * max(abs(x), abs(y)) for x, y in zip(a[1:], b[1:]))


def _node_match(template, net, named):
    # A template node of None is the cell's own inner net, which must not be a named gyrator net
    return net == template if template is not None else net not in named


def gyrator_roles(netlist, schematic_path, cells=("gm_core", "cmfb"), name="gyrator"):
    """Group of each element of the gyrator in ``netlist`` (signoff's cells.spice)

    An instance of a cell is placed by its cell. A flat transistor of the extraction is placed
    by matching it, as one finger, against every finger of the schematic gyrator
    (``schematic_path``) with the cells' devices from ``netlist``: model, width and length,
    gate and body net, and drain and source in either order. A dummy (all four terminals on one
    net) is matched by size alone. A transistor that matches no finger, or fingers of more than
    one cell, raises, as does any other element that is neither a capacitor nor a resistor.
    """
    # Read the netlists
    subckts = read_subckts(netlist)
    if name not in subckts:
        raise MeasurementError(f"{netlist}: no subcircuit {name}")
    missing = [c for c in cells if c not in subckts]
    if missing:
        raise MeasurementError(f"{netlist}: no subcircuit {', '.join(missing)}")
    schematic = read_subckts(schematic_path).get(name)
    if schematic is None:
        raise MeasurementError(f"{schematic_path}: no subcircuit {name}")
    cell_map = {c: subckts[c] for c in cells}
    templates, named = _templates(schematic, cell_map, schematic_path)
    if not templates:
        raise MeasurementError(f"{schematic_path}: {name} holds none of the cells {cells}")

    # Place each element
    roles = {}
    for element in subckts[name].elements:
        where = f"{netlist}: {name}.{element.name}"
        if element.ref in cells:
            roles[element.name] = CELL_GROUPS[element.ref]
            continue
        if element.name[0] in "cr" or "cap_mim" in element.ref:
            continue
        if not _mos(element):
            raise MeasurementError(f"{where}: {element.ref} is neither a cell nor a transistor")
        size = _finger(element, where)
        drain, gate, source, body = element.nodes
        dummy = len(set(element.nodes)) == 1

        # Match against the templates
        matches = set()
        for cell, t_size, t_gate, t_body, (t_drain, t_source) in templates:
            if not _same_size(size, t_size):
                continue
            if not dummy:
                if not (_node_match(t_gate, gate, named) and _node_match(t_body, body, named)):
                    continue
                straight = _node_match(t_drain, drain, named) and _node_match(t_source, source, named)
                crossed = _node_match(t_drain, source, named) and _node_match(t_source, drain, named)
                if not (straight or crossed):
                    continue
            matches.add(cell)
        if len(matches) != 1:
            found = " and ".join(sorted(matches)) or "no finger"
            raise MeasurementError(f"{where} ({size[0]} w={size[1]:g} l={size[2]:g} on "
                                   f"{' '.join(element.nodes)}) matches {found}")
        roles[element.name] = CELL_GROUPS[matches.pop()]
    if not roles:
        raise MeasurementError(f"{netlist}: {name} holds no transistor or cell")
    return roles
