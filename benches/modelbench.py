"""Model command bench"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.spice_io import parse_values, read_wrdata  # noqa: E402
from model.blocks import mismatch_sigma, read_cores, read_gyrator  # noqa: E402
from model.filter import Ladder  # noqa: E402
from model.netlist import (FIXTURE_NETS, GYRATOR_NETS, TCF_CORE_NETS, gyrator_devices,  # noqa: E402
                           mim_instances, node_capacitance, resistor, well_capacitance)
from model.figures import iip3, sndr  # noqa: E402
from model.topology import GYRATOR_CORES, NETS, PORTS, TOPOLOGY, VCN  # noqa: E402
from tcfbench import ROOT, codes_near, deck, env, report, run, run_dir  # noqa: E402

FIXTURE = os.path.join(ROOT, "benches/fixture.spice")
OFFSET_CODE = 32
MISMATCH_SAMPLES = 20
MISMATCH_SEED = 11
# The kit gives the wells no corner (design review R4-6), so they are scaled by 10% either way.
WELL_STEPS = {"p10": 1.1, "m10": 0.9}
WELL_GRID = np.logspace(4, np.log10(30e6), 3001)

# Signal probes, each side
SIGNAL_PROBES = {f"{node}{side}": f"v({net})" for node, pair in NETS["bench"].items()
                 for side, net in zip("pn", pair)}
SIGNAL_NETS = tuple(SIGNAL_PROBES)

# Operating point probes
PROBES = {"vcm": "v(vcm)", **SIGNAL_PROBES, "vcn1": "v(x1.vcn1)", "vcnx": "v(x1.vcnx)",
          "vcn3": "v(x1.vcn3)", "vbp": "v(x1.xcore.vbp)"}

# Core kinds and their nets
KINDS = {kind: ports for kind, (ports, _) in PORTS.items()}


def progress(text):
    report(f"model: {text}")


def leaf_deck(title, body, seed=None):
    """A deck of leaf cells alone: signoff's header and netlist, no fixture"""
    lines = [f"* {title}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
              body.strip(), ".end", ""]
    return "\n".join(lines)


def operating_points(codes):
    """Node voltages of the whole filter at each code, inputs at vcm"""
    # One operating point a code
    steps = []
    for code in codes:
        steps += [f"alterparam code={code}", "reset", "op"]
        for name, probe in PROBES.items():
            steps += [f"let op{code}_{name} = {probe}", f"print op{code}_{name}"]

    # Deck and run
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vcm vcm 0 {vdd-0.2}", "iref vdd iref dc {iref}",
        "vsp sp vcm dc 0", "vsn sn vcm dc 0",
        "X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter",
        ".control", "set num_threads=1", "set numdgt=10", *steps, ".endc"])
    out = run("model_op", deck("model operating points", body))

    # Read the values
    names = [f"op{code}_{name}" for code in codes for name in PROBES]
    values = parse_values(out, names, source="model_op.log")
    return {code: {name: values[f"op{code}_{name}"] for name in PROBES} for code in codes}


def hold(prefix, port, voltage, source, half):
    """A port at its voltage plus half of a drive source, through an ammeter out of the block"""
    return [f"vdc_{prefix}_{port} s_{prefix}_{port} 0 {voltage:.9f}",
            f"e_{prefix}_{port} d_{prefix}_{port} s_{prefix}_{port} {source} 0 {half}",
            f"va_{prefix}_{port} {prefix}_{port} d_{prefix}_{port} 0"]


def port_sources(prefix, nets, op, drive):
    """Hold a block's four ports at their voltages, each side driven by half of a source"""
    lines = []
    for port, net in zip(("ip", "in", "op", "on"), nets):
        source = drive["in" if port[0] == "i" else "out"]
        lines += hold(prefix, port, op[net], source, 0.5 if port[1] == "p" else -0.5)
    return lines


def block_runs(tag, op):
    """gm_core in each configuration and the gyrator's devices, at one operating point"""
    # Supplies, drives and devices
    lines = ["vdd vdd 0 {vdd}", f"vbp vbp 0 {op['vbp']:.9f}", f"vcm vcm 0 {op['vcm']:.9f}",
             "vd dd 0 dc 0 ac 1", "vo oo 0 dc 0 ac 0"]
    lines += [f"v{n} {n} 0 {op[n]:.9f}" for n in ("vcn1", "vcnx", "vcn3")]
    lines += [f"vg{node} g{node} 0 dc 0 ac 0" for node in "1x3"]
    lines.append(f".include {os.path.join(run_dir(), 'gyrator_devices.spice')}")

    # Cores on their own sources
    drive = {"in": "dd", "out": "oo"}
    for kind, nets in KINDS.items():
        lines += port_sources(kind, nets, op, drive)
        lines.append(f"X{kind} {kind}_ip {kind}_in {kind}_op {kind}_on vbp {VCN[kind]} vdd 0 gm_core")
        lines.append(f"h_{kind} n_{kind} 0 va_{kind}_op 1")

    # Gyrator devices, nodes held
    for node in "1x3":
        lines += hold(f"g{node}", "op", op[f"{node}p"], f"g{node}", 0.5)
        lines += hold(f"g{node}", "on", op[f"{node}n"], f"g{node}", -0.5)
    lines.append("Xgy g1_op g1_on g3_op g3_on vbp vcm vdd 0 vcn1 vcn1 vcnx vcnx vcn3 vcn3 gx_op gx_on "
                 "gyrator_devices")

    # DC, AC and gyrator runs
    currents = " ".join(f"i(va_{k}_{p})" for k in KINDS for p in ("op", "on", "ip", "in"))
    gyrator = " ".join(f"i(va_g{n}_o{p})" for n in "1x3" for p in "pn")
    control = [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale",
               "dc vd -0.3 0.3 0.005", f"wrdata {tag}_dc.txt {currents}",
               "ac dec 2 10k 1meg", f"wrdata {tag}_acin.txt {currents}",
               "alter vd acmag=0", "alter vo acmag=1",
               "ac dec 2 10k 1meg", f"wrdata {tag}_acout.txt {currents}", "alter vo acmag=0"]
    for node in "1x3":
        control += [f"alter vg{node} acmag=1", "ac dec 2 10k 1meg",
                    f"wrdata {tag}_gy{node}.txt {gyrator}", f"alter vg{node} acmag=0"]

    # Noise of each kind
    control.append("alter vd acmag=1")
    for kind in KINDS:
        control += [f"noise v(n_{kind}) vd dec 10 1k 100meg", "setplot previous",
                    f"wrdata {tag}_noise_{kind}.txt onoise_spectrum"]
    run(tag, leaf_deck(f"model block runs {tag}", "\n".join(lines + control + [".endc"])))


def mim_run(sizes):
    """Capacitance of each MIM size at the corner, 1 MHz: {(w, l): farads}"""
    sizes = sorted(sizes)
    lines, control = [], [".control", "set num_threads=1", "set numdgt=12", "ac lin 1 1meg 1meg"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"vm{k} m{k} 0 dc 0 ac 1", f"Xm{k} m{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
        control += [f"let mim{k} = -imag(i(vm{k}))/(2*pi*1e6)", f"print mim{k}"]
    out = run("model_mim", leaf_deck("model MIM values", "\n".join(lines + control + [".endc"])))
    values = parse_values(out, [f"mim{k}" for k in range(len(sizes))], source="model_mim.log")
    return {size: values[f"mim{k}"] for k, size in enumerate(sizes)}


def mismatch_runs(op):
    """Offsets of gm_core and cmfb samples at node 1, mismatch on, own seed"""
    # Supplies and bias
    lines = ["vdd vdd 0 {vdd}", f"vbp vbp 0 {op['vbp']:.9f}", f"vcm vcm 0 {op['vcm']:.9f}",
             f"vcnm vcnm 0 {op['vcn1']:.9f}"]
    lines.insert(0, ".param MC_MM_SWITCH=1")

    # Core and CMFB samples
    drive = {"in": "0", "out": "0"}
    for k in range(MISMATCH_SAMPLES):
        lines += port_sources(f"m{k}", ("1p", "1n", "1p", "1n"), op, drive)
        lines.append(f"Xm{k} m{k}_ip m{k}_in m{k}_op m{k}_on vbp vcnm vdd 0 gm_core")
        lines += hold(f"k{k}", "op", op["1p"], "0", 1.0)
        lines += hold(f"k{k}", "on", op["1n"], "0", 1.0)
        lines += [f"vcn_k{k} vcn_k{k} 0 {op['vcn1']:.9f}",
                  f"Xk{k} k{k}_op k{k}_on vcm vbp vcn_k{k} vdd 0 cmfb"]
    cores = " ".join(f"i(va_m{k}_{p})" for k in range(MISMATCH_SAMPLES) for p in ("op", "on"))
    cmfbs = " ".join(f"i(va_k{k}_op) i(va_k{k}_on)" for k in range(MISMATCH_SAMPLES))
    control = [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale",
               f"dc vcnm 0 {op['vcn1']:.9f} {op['vcn1']:.9f}", f"wrdata mismatch_cores.txt {cores}",
               f"wrdata mismatch_cmfb.txt {cmfbs}", ".endc"]
    # The seed goes ahead of the header, where ngspice takes the first one it meets
    run("model_mismatch", leaf_deck("model mismatch samples", "\n".join(lines + control),
                                    seed=MISMATCH_SEED))

    # Read the samples
    folder = run_dir()
    names = [f"i(va_m{k}_{p})" for k in range(MISMATCH_SAMPLES) for p in ("op", "on")]
    cores = read_wrdata(os.path.join(folder, "mismatch_cores.txt"), names, single_scale=True)
    names = cmfbs.split()
    cmfb = read_wrdata(os.path.join(folder, "mismatch_cmfb.txt"), names, single_scale=True)

    # Half-differences a sample
    pair, total, diff = [], [], []
    for k in range(MISMATCH_SAMPLES):
        half = (cores[f"i(va_m{k}_op)"] - cores[f"i(va_m{k}_on)"]) / 2
        pair.append(half[0])
        total.append(half[1])
        diff.append(((cmfb[f"i(va_k{k}_op)"] - cmfb[f"i(va_k{k}_on)"]) / 2)[0])
    pair, total = np.array(pair), np.array(total)
    return {"pair": mismatch_sigma(pair), "load": mismatch_sigma(total - pair),
            "cmfb_diff": mismatch_sigma(diff)}


def ladder_at(tag, op, caps, wells, temp):
    block_runs(tag, op)
    folder = run_dir()
    kinds = read_cores(folder, tag, list(KINDS))
    cores = {name: kinds[kind] for name, kind, *_ in TOPOLOGY}
    return Ladder(cores=cores, gyrator=read_gyrator(folder, tag), node_caps=caps,
                  r_source=resistor(FIXTURE, "rsp"), temp_c=temp, wells=wells)


def well_shift(ladder, factor):
    """Cutoff change (%) for the wells' capacitance to substrate scaled by factor"""
    return 100 * (ladder.with_wells(factor).cutoff(WELL_GRID) / ladder.cutoff(WELL_GRID) - 1)


def main():
    temp = float(env("SIGNOFF_TEMP"))
    netlist = env("SIGNOFF_NETLIST")
    tcf_core = os.path.join(ROOT, "cells/tcf_core.spice")
    levels = [(tcf_core, "tcf_core", TCF_CORE_NETS), (netlist, "gyrator", GYRATOR_NETS),
              (FIXTURE, None, FIXTURE_NETS)]

    # Search the codes
    progress("cutoff of every code on the whole filter")
    near, fc_tran = codes_near()
    tested = sorted({0, near[0].code, near[1].code, 63})

    # Read the node capacitors
    gyrator_devices(netlist, os.path.join(run_dir(), "gyrator_devices.spice"))
    sizes = {(w, l) for path, sub, _ in levels for _, _, w, l in mim_instances(path, sub)}
    caps = node_capacitance(levels, mim_run(sizes))

    # Find the wells
    undrawn = [name for name, *_ in TOPOLOGY if name not in GYRATOR_CORES]
    wells, bare = well_capacitance([(tcf_core, "tcf_core", TCF_CORE_NETS, undrawn),
                                    (netlist, "gyrator", GYRATOR_NETS, None)])
    for cell in bare:
        progress(f"the {cell} netlist is a schematic with no well capacitance to scale")

    # Operating points and block runs
    progress(f"operating points at codes {tested}, 1 and {OFFSET_CODE}")
    ops = operating_points(sorted(set(tested) | {1, OFFSET_CODE}))
    errors, plain = {}, {}
    ladders = {}
    shifts = {label: {} for label in WELL_STEPS}
    for k, code in enumerate(tested):
        progress(f"block runs at code {code}, {k + 1} of {len(tested)}")
        ladders[code] = ladder_at(f"c{code}", ops[code], caps, wells, temp)
        at_vcm = {name: ops[code]["vcm"] if name in SIGNAL_NETS else value
                  for name, value in ops[code].items()}
        fc_plain = ladder_at(f"c{code}_vcm", at_vcm, caps, wells, temp).cutoff()
        fc_model = ladders[code].cutoff()
        errors[code] = 100 * (fc_model / fc_tran[code] - 1)
        plain[code] = 100 * (fc_plain / fc_tran[code] - 1)

        # Print the cutoff figures
        print(f"fc_model_c{code}_mhz = {fc_model / 1e6:.4f}")
        print(f"fc_tran_c{code}_mhz = {fc_tran[code] / 1e6:.4f}")
        print(f"fc_err_c{code}_pct = {errors[code]:.2f}")
        print(f"fc_err_nocm_c{code}_pct = {plain[code]:.2f}")
        cm = max(abs(ops[code][n] - ops[code]["vcm"]) for n in SIGNAL_NETS[2:])
        print(f"node_cm_c{code}_mv = {1e3 * cm:.2f}")

        # Well sensitivity
        for label, factor in WELL_STEPS.items():
            shifts[label][code] = well_shift(ladders[code], factor)
            print(f"fc_well_{label}_c{code}_pct = {shifts[label][code]:.2f}")

    # Code 0 to 1 step
    step_model = 100 * (ladder_at("c1", ops[1], caps, wells, temp).cutoff() / ladders[0].cutoff() - 1)
    print(f"step_model_c0_pct = {step_model:.2f}")
    print(f"step_tran_c0_pct = {100 * (fc_tran[1] / fc_tran[0] - 1):.2f}")

    # Node capacitance near 1 MHz
    c = ladders[near[0].code].capacitance()
    for node, k in (("1", 1), ("x", 2), ("3", 3)):
        print(f"c{node}_ff = {1e15 * c[k, k]:.1f}")
    print(f"c1x_ff = {-1e15 * c[1, 2]:.2f}")
    for node, k in (("1", 1), ("x", 2), ("3", 3)):
        print(f"cwell{node}_ff = {1e15 * wells[k, k]:.1f}")

    # Noise, SNDR and IIP3
    for tag, n in zip(("1mhz", "2mhz"), near):
        ladder = ladders[n.code]
        total, parts = ladder.input_noise(100e3)
        print(f"vn_model_{tag}_nv = {1e9 * np.sqrt(total):.2f}")
        for group, density in parts.items():
            print(f"share_model_{tag}_{group}_pct = {100 * density / total:.1f}")
        progress(f"SNDR and IIP3 at code {n.code}")
        print(f"sndr_model_{tag}_db = {sndr(ladder):.2f}")
        amplitude = iip3(ladder)
        print(f"iip3_model_{tag}_mv = {1e3 * amplitude:.1f}")
        print(f"iip3_model_{tag}_dbv = {20 * np.log10(amplitude / np.sqrt(2)):.2f}")

    # Offset from mismatch samples
    progress(f"mismatch samples at code {OFFSET_CODE}")
    sigma = mismatch_runs(ops[OFFSET_CODE])
    ladder = ladder_at(f"c{OFFSET_CODE}", ops[OFFSET_CODE], caps, wells, temp)
    g = ladder.cores["XRS"].g
    print(f"pair_sigma_mv = {1e3 * sigma['pair'] / g:.3f}")
    print(f"load_sigma_mv = {1e3 * sigma['load'] / g:.3f}")

    # Output offset by part
    parts = {}
    for part in ("pair", "load"):
        sources = [(out, sigma[part] * ladder.cores[name].g / g) for name, _, _, out, _ in TOPOLOGY]
        parts[part] = ladder.output_offset(sources)
    parts["cmfb_diff"] = ladder.output_offset([(node, sigma["cmfb_diff"]) for node in "1x3"])
    print(f"vos_model_pairs_mv = {1e3 * parts['pair']:.3f}")
    print(f"vos_model_loads_mv = {1e3 * parts['load']:.3f}")
    print(f"vos_model_cmfb_mv = {1e3 * parts['cmfb_diff']:.4f}")
    print(f"vos_model_mv = {1e3 * np.sqrt(sum(p ** 2 for p in parts.values())):.3f}")

    # Worst cutoff error
    worst = max(errors, key=lambda code: abs(errors[code]))
    print(f"fc_err_nocm_pct = {max(abs(v) for v in plain.values()):.2f}")
    print(f"fc_err_pct = {abs(errors[worst]):.2f}")

    # Largest well sensitivity, signed
    for label, by_code in shifts.items():
        print(f"fc_well_{label}_pct = {max(by_code.values(), key=abs):.2f}")


if __name__ == "__main__":
    main()
