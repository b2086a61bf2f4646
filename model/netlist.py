"""Node capacitance from netlists"""

import os
import re

import numpy as np

from measure.errors import MeasurementError
from measure.netcap import elements, read_capacitors
from .filter import INDEX, ModelError

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Signal nets of each level: net -> (half-circuit node, side)
TCF_CORE_NETS = {"inp": ("i", 1), "inn": ("i", -1), "n1p": ("1", 1), "n1n": ("1", -1),
                 "outp": ("3", 1), "outn": ("3", -1)}
GYRATOR_NETS = {"ap": ("1", 1), "an": ("1", -1), "bp": ("3", 1), "bn": ("3", -1),
                "xp": ("x", 1), "xn": ("x", -1)}
FIXTURE_NETS = {"inp": ("i", 1), "inn": ("i", -1), "outp": ("3", 1), "outn": ("3", -1)}


def stamp(matrix, net_a, net_b, farads, nets):
    """Add one capacitor to the half-circuit matrix, averaged over the two sides

    Each signal end adds half the capacitor to its node; a signal far end couples the two nodes
    with the sign of the two sides, so that a capacitor between the p and n nets of one node
    counts twice.
    """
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
    found = []
    for where, words in elements(path, subckt):
        if words[0][0].lower() != "x" or MIM not in words:
            continue
        size = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", " ".join(words)))
        if set(size) != {"w", "l"} or words.index(MIM) != 3:
            raise ModelError(f"{where}: cannot read the MIM's nets, w and l")
        found.append((words[1], words[2], float(size["w"]), float(size["l"])))
    return found


def node_capacitance(levels, mim_farads):
    """4 x 4 matrix of every capacitor and MIM on the signal nets

    ``levels`` is a list of (netlist path, subcircuit or None, net map); ``mim_farads`` maps a
    MIM's (w, l) to its capacitance at the corner.
    """
    bad = [size for size, farads in mim_farads.items() if not farads > 0]
    if bad:
        raise ModelError(f"MIM {bad[0]}: no positive capacitance")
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


def resistor(path, name):
    """Value (ohm) of one top-level resistor element of a netlist"""
    try:
        for where, words in elements(path):
            if words[0].lower() != name.lower():
                continue
            match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)(k|meg)?", words[3].lower()) \
                if len(words) > 3 else None
            if not match:
                raise ModelError(f"{where}: cannot read the value of {name}")
            return float(match.group(1)) * {"k": 1e3, "meg": 1e6, None: 1.0}[match.group(2)]
    except MeasurementError as exc:
        raise ModelError(str(exc)) from None
    raise ModelError(f"{path}: no resistor {name}")


def gyrator_devices(path, out_path, name="gyrator_devices"):
    """Copy the gyrator's subcircuit with its devices alone and node x on two more ports

    Capacitors and MIMs leave, because the model takes them from the netlist itself.
    """
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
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
    if not found or inside:
        raise ModelError(f"{path}: no complete subcircuit gyrator")
    with open(out_path, "w") as handle:
        handle.write("* gyrator devices, written by the model bench\n" + "\n".join(lines) + "\n")
