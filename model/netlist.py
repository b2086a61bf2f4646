"""Node capacitance from netlists"""

import os
import re

import numpy as np

from measure.errors import MeasurementError
from measure.netcap import elements, read_capacitors
from measure.spice_value import spice_value
from .filter import ModelError
from .topology import INDEX, net_map

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Signal nets of each level
TCF_CORE_NETS = net_map("tcf_core")
GYRATOR_NETS = net_map("gyrator")
FIXTURE_NETS = net_map("bench")


def stamp(matrix, net_a, net_b, farads, nets):
    """Add one capacitor to the half-circuit matrix, averaged over the two sides

    Each signal end adds half the capacitor to its node; a signal far end couples the two nodes
    with the sign of the two sides, so that a capacitor between the p and n nets of one node
    counts twice.
    """
    # Each signal end
    for near, far in ((net_a, net_b), (net_b, net_a)):
        if near not in nets:
            continue
        node, side = nets[near]
        matrix[INDEX[node], INDEX[node]] += farads / 2
        if far in nets:
            other, other_side = nets[far]
            matrix[INDEX[node], INDEX[other]] -= side * other_side * farads / 2


def mim_instances(path, subckt=None):
    """[(top net, bottom net, w, l)] of every MIM instance, in one subcircuit or at the top"""
    # MIM instances and their sizes
    found = []
    for where, words in elements(path, subckt):
        if words[0][0].lower() != "x" or MIM not in words:
            continue
        size = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", " ".join(words)))
        if set(size) != {"w", "l"} or words.index(MIM) != 3:
            raise ModelError(f"{where}: cannot read the MIM's nets, w and l")
        try:
            w, l = spice_value(size["w"], where), spice_value(size["l"], where)
        except MeasurementError as exc:
            raise ModelError(str(exc)) from None
        found.append((words[1], words[2], w, l))
    return found


def node_capacitance(levels, mim_farads):
    """4 x 4 matrix of every capacitor and MIM on the signal nets

    ``levels`` is a list of (netlist path, subcircuit or None, net map); ``mim_farads`` maps a
    MIM's (w, l) to its capacitance at the corner.
    """
    # Check the MIM values
    bad = [size for size, farads in mim_farads.items() if not farads > 0]
    if bad:
        raise ModelError(f"MIM {bad[0]}: no positive capacitance")

    # Stamp capacitors and MIMs
    matrix = np.zeros((4, 4))
    for path, subckt, nets in levels:
        try:
            pairs = read_capacitors(path, subckt=subckt)
            mims = mim_instances(path, subckt)
        except ValueError as exc:
            raise ModelError(str(exc)) from None
        for (net_a, net_b), farads in pairs.items():
            stamp(matrix, net_a, net_b, farads, nets)
        for top, bottom, w, l in mims:
            if top not in nets and bottom not in nets:
                continue
            if (w, l) not in mim_farads:
                raise ModelError(f"{path}: no capacitance for the MIM {w} x {l} um")
            stamp(matrix, top, bottom, mim_farads[(w, l)], nets)
    return matrix


def estimated_wells(path, subckt, nets, cores, ground="vss"):
    """[(net, farads)] of the undrawn cores' estimated input wells in a schematic

    Each core's wells are the capacitors C<core>WP and C<core>WN (the instance without its X)
    from a signal net to ground. A core without both raises.
    """
    # Find each core's two wells
    wanted = {f"c{core[1:]}w{side}".lower(): core for core in cores for side in "pn"}
    found = {}
    try:
        for where, words in elements(path, subckt):
            name = words[0].lower()
            if name not in wanted:
                continue
            if len(words) < 4 or ground not in words[1:3] or not set(words[1:3]) & set(nets):
                raise ModelError(f"{where}: {words[0]} is not a well from a signal net to {ground}")
            net = words[2] if words[1] == ground else words[1]
            found[name] = (net, spice_value(words[3], where))
    except MeasurementError as exc:
        raise ModelError(str(exc)) from None

    # Check for missing wells
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise ModelError(f"{path}: no estimated well {', '.join(missing)} in {subckt}")
    return list(found.values())


def extracted_wells(path, subckt, nets, ground="vss"):
    """[(net, farads)] of the wells on signal nets in an extraction, or None for a schematic

    A signal net that is a flat pfet's body is a well. Magic books the well's capacitance to
    substrate (a fixed value per um^2) inside the net's capacitance to ground, together with the
    net's own routes over the substrate, and that whole capacitor is what is returned. A well
    net with no capacitance to ground raises.
    """
    # Flat pfet bodies
    bodies, pfets = set(), 0
    try:
        for _, words in elements(path, subckt):
            if words[0][0].lower() in "xm" and len(words) > 5 and "pfet" in words[5].lower():
                pfets += 1
                bodies.add(words[4])
        if not pfets:
            return None
        pairs = read_capacitors(path, subckt=subckt)
    except ValueError as exc:
        raise ModelError(str(exc)) from None

    # Body nets' capacitance to ground
    if not bodies & set(nets):
        raise ModelError(f"{path}: no pfet of {subckt} has its well on a signal net")
    wells = []
    for net in sorted(bodies & set(nets)):
        farads = pairs.get(tuple(sorted((net, ground))), 0.0)
        if not farads > 0:
            raise ModelError(f"{path}: the well {net} of {subckt} has no capacitance to {ground}")
        wells.append((net, farads))
    return wells


def well_capacitance(levels):
    """4 x 4 matrix of the input wells' capacitance to substrate, and the levels that carry none

    ``levels`` lists (netlist path, subcircuit, net map, undrawn cores or None): a level that
    names its undrawn cores is a schematic with estimated wells, the others extractions.
    """
    # Estimated or extracted wells
    matrix, bare = np.zeros((4, 4)), []
    for path, subckt, nets, cores in levels:
        if cores is not None:
            wells = estimated_wells(path, subckt, nets, cores)
        else:
            wells = extracted_wells(path, subckt, nets)
        if wells is None:
            bare.append(subckt)
            continue
        for net, farads in wells:
            stamp(matrix, net, "vss", farads, nets)

    # Check for any well
    if not matrix.any():
        raise ModelError("no well capacitance in any netlist")
    return matrix, bare


def resistor(path, name):
    """Value (ohm) of one top-level resistor element of a netlist"""
    try:
        for where, words in elements(path):
            if words[0].lower() != name.lower():
                continue
            if len(words) < 4:
                raise ModelError(f"{where}: {name} has no value")
            return spice_value(words[3], where)
    except MeasurementError as exc:
        raise ModelError(str(exc)) from None
    raise ModelError(f"{path}: no resistor {name}")


def gyrator_devices(path, out_path, name="gyrator_devices"):
    """Copy the gyrator's subcircuit with its devices alone and node x on two more ports

    Capacitors and MIMs leave, because the model takes them from the netlist itself.
    """
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")

    # Copy the subcircuit's devices
    lines, inside, found = [], False, False
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt" and len(words) > 1 and words[1] == "gyrator":
                inside = found = True
                lines.append(" ".join([".subckt", name] + words[2:] + ["xp", "xn"]))
                continue
            if not inside:
                continue
            if head == ".ends":
                lines.append(f".ends {name}")
                inside = False
                continue
            if head.startswith("c") or MIM in words:
                continue
            lines.append(line.rstrip("\n"))

    # Check and write the copy
    if not found or inside:
        raise ModelError(f"{path}: no complete subcircuit gyrator")
    with open(out_path, "w") as handle:
        handle.write("* gyrator devices, written by the model bench\n" + "\n".join(lines) + "\n")
