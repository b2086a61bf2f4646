"""Filter topology"""

# Half-circuit nodes
NODES = ("i", "1", "x", "3")
INDEX = {name: k for k, name in enumerate(NODES)}

# Node nets, p side first
NETS = {
    "tcf_core": {"i": ("inp", "inn"), "1": ("n1p", "n1n"), "3": ("outp", "outn")},
    "gyrator": {"1": ("ap", "an"), "x": ("xp", "xn"), "3": ("bp", "bn")},
    "bench": {"i": ("inp", "inn"), "1": ("x1.xcore.n1p", "x1.xcore.n1n"),
              "x": ("x1.xcore.xgy.xp", "x1.xcore.xgy.xn"), "3": ("outp", "outn")},
}

# Each configuration gives the node sides on a core's inp, inn, outp and outn, and its vcn.
PORTS = {
    "gi": (("in", "ip", "1p", "1n"), "vcn1"),
    "rs": (("1p", "1n", "1p", "1n"), "vcn1"),
    "rl": (("3p", "3n", "3p", "3n"), "vcn3"),
    "a1": (("1n", "1p", "xp", "xn"), "vcnx"),
    "a3": (("3p", "3n", "xp", "xn"), "vcnx"),
    "b1": (("xp", "xn", "1p", "1n"), "vcn1"),
    "b3": (("xp", "xn", "3n", "3p"), "vcn3"),
}

# Core instances
INSTANCES = (("XGI1", "gi"), ("XGI2", "gi"), ("XGI3", "gi"), ("XRS", "rs"), ("XRL", "rl"),
             ("XA1", "a1"), ("XA3", "a3"), ("XB1", "b1"), ("XB3", "b3"))
GYRATOR_CORES = ("XA1", "XA3", "XB1", "XB3")

# Undrawn cores' noise groups
NOISE_GROUPS = {"gi": "gm_in", "rs": "rs_rl", "rl": "rs_rl"}


def net_map(level):
    """{net: (node, side)} of one level, side +1 for p and -1 for n"""
    return {net: (node, side) for node, pair in NETS[level].items()
            for net, side in zip(pair, (1, -1))}


def sign(ports):
    """-1 where exactly one of a core's port pairs is crossed, +1 otherwise"""
    side = {"p": 1, "n": -1}
    return side[ports[0][-1]] * side[ports[2][-1]]


# Each core: instance, configuration, input node, output node and sign
TOPOLOGY = tuple((name, kind, PORTS[kind][0][0][:-1], PORTS[kind][0][2][:-1], sign(PORTS[kind][0]))
                 for name, kind in INSTANCES)
VCN = {kind: vcn for kind, (_, vcn) in PORTS.items()}


def counts():
    """Cores driving node 1 from the input (nin) and core outputs on nodes 1, x and 3"""
    outputs = {node: sum(1 for *_, out, _ in TOPOLOGY if out == node) for node in "1x3"}
    nin = sum(1 for _, _, a, b, _ in TOPOLOGY if (a, b) == ("i", "1"))
    return dict(nin=nin, n1=outputs["1"], nx=outputs["x"], n3=outputs["3"])
