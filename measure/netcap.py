"""Capacitance per net in a netlist"""

import os
from collections import defaultdict

from .errors import MeasurementError
from .spice_value import spice_value


def _farads(token, where):
    value = spice_value(token, where)
    if value < 0:
        raise MeasurementError(f"{where}: {token!r} is negative")
    return value


def elements(path, subckt=None):
    """(place, words) of each element line in one subcircuit, or at the top level outside any"""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")

    # Element lines inside the subcircuit
    inside, found = subckt is None, subckt is None
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = subckt is not None and len(words) > 1 and words[1] == subckt
                found = found or inside
            elif head == ".ends":
                inside = subckt is None
            elif inside:
                yield f"{path}:{number}", words
    if not found:
        raise MeasurementError(f"{path}: no subcircuit {subckt}")


def read_capacitors(path, subckt=None):
    """Return {(net_a, net_b): farads} for every C element, in one subcircuit or at the top"""
    pairs = defaultdict(float)
    for where, words in elements(path, subckt):
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasurementError(f"{where}: capacitor with no value")
        value = _farads(words[3], where)
        a, b = sorted(words[1:3])
        if a != b:
            pairs[(a, b)] += value
    return dict(pairs)


def net_total(pairs, net, partner=None):
    """Capacitance of one side of a differential node: to every other net, twice to its partner"""
    total = 0.0
    seen = False
    for (a, b), value in pairs.items():
        if net not in (a, b):
            continue
        seen = True
        other = b if a == net else a
        total += 2 * value if other == partner else value
    if not seen:
        raise MeasurementError(f"net {net}: no capacitor touches it")
    return total


def to_net(pairs, net, other):
    """Capacitance between two nets"""
    a, b = sorted((net, other))
    return pairs.get((a, b), 0.0)


def main(argv=None):
    """Print each differential node's capacitance a side: python3 -m measure.netcap FILE SUBCKT P:N ..."""
    import sys
    # Read the arguments
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 3:
        raise SystemExit("usage: python3 -m measure.netcap FILE SUBCKT P:N [P:N ...]")
    path, subckt, nodes = args[0], args[1], args[2:]
    pairs = read_capacitors(path, subckt=subckt)

    # Print each side
    print("net, to every other net with the partner twice (fF), to vss (fF), to the partner (fF)")
    for node in nodes:
        p, n = node.split(":")
        for net, partner in ((p, n), (n, p)):
            total = net_total(pairs, net, partner=partner)
            print(f"{net}, {1e15 * total:.1f}, {1e15 * to_net(pairs, net, 'vss'):.1f}, "
                  f"{1e15 * to_net(pairs, net, partner):.1f}")


if __name__ == "__main__":
    main()
