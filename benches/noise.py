"""Noise command bench"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.noise_groups import (device_densities, flicker_fraction, group_powers,  # noqa: E402
                                  gyrator_roles, shares_pct)
from measure.spice_io import read_raw, read_wrdata  # noqa: E402
from tcfbench import ROOT, codes_near, deck, env, report, run, run_dir  # noqa: E402

SHARE_HZ = 100e3

# The summary count of 1 makes noise1 hold every device's own spectrum. Note that vsp is half
# the differential input (esn copies it inverted), so the density referred to vsp is doubled.
NOISE = """
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd-0.2}}
iref vdd iref dc 1u
.param code={code}
vsp sp vcm dc 0 ac 1
esn sn vcm sp vcm -1
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter
.control
set num_threads=1
set numdgt=10
noise v(outp,outn) vsp dec 10 10k 1meg 1
setplot noise1
wrdata noise_c{code}.txt inoise_spectrum
set filetype=ascii
write noise_parts_c{code}.raw
.endc
"""


def grid_point(scale, f):
    """Index of f in the sweep, which must hold it"""
    k = min(range(len(scale)), key=lambda i: abs(scale[i] - f))
    if abs(scale[k] / f - 1) > 1e-6:
        raise SystemExit(f"noise: {f:g} Hz is not a grid point of the sweep")
    return k


def density(code):
    """Differential input-referred density at 10 kHz, 100 kHz and 1 MHz, in nV/rtHz"""
    # Run and read
    run(f"noise_c{code}", deck(f"noise at code {code}", NOISE.format(code=code)))
    d = read_wrdata(os.path.join(run_dir(), f"noise_c{code}.txt"), ["inoise_spectrum"])

    # Density at three frequencies
    out = {}
    for f in (10e3, 100e3, 1e6):
        out[f] = 2e9 * float(d["inoise_spectrum"][grid_point(d.scale, f)])
    return out


def shares(code, roles):
    """Each group's share of the noise power at SHARE_HZ, and the 1/f part of the total"""
    plot = read_raw(os.path.join(run_dir(), f"noise_parts_c{code}.raw"))
    k = grid_point(plot.scale, SHARE_HZ)
    point = {name: values[k] for name, values in plot.vectors.items()}
    powers = group_powers(device_densities(point), roles)
    return shares_pct(powers), 100 * flicker_fraction(point)


def main():
    # Place the gyrator devices
    roles = gyrator_roles(env("SIGNOFF_NETLIST"), os.path.join(ROOT, "cells/gyrator.spice"))
    report(f"noise: {len(roles)} gyrator elements placed")

    # Find the codes
    near, _ = codes_near()
    worst = None
    for index, (tag, n) in enumerate(zip(("1mhz", "2mhz"), near), 1):
        # Density at each code
        report(f"noise: code {n.code}, {index} of 2")
        vn = density(n.code)

        # Print the densities
        print(f"code_{tag} = {n.code}")
        print(f"vn_{tag}_10k_nv = {vn[10e3]:.2f}")
        print(f"vn_{tag}_100k_nv = {vn[100e3]:.2f}")
        print(f"vn_{tag}_1meg_nv = {vn[1e6]:.2f}")

        # Split the noise by group
        share, flicker = shares(n.code, roles)
        for group, pct in share.items():
            print(f"share_{tag}_{group}_pct = {pct:.2f}")
        print(f"flicker_{tag}_pct = {flicker:.2f}")
        worst = vn[100e3] if worst is None else max(worst, vn[100e3])

    # Worst density at 100 kHz
    print(f"vn_in_nv = {worst:.2f}")


if __name__ == "__main__":
    main()
