"""noise: command bench. Input-referred noise density at 100 kHz from .noise on the schematic, at
the codes nearest 1.0 and 2.0 MHz (searched here at this corner).

The differential input is driven by vsp (AC 1 on sp) and a unity inverting copy on sn, so the
differential input is twice vsp; ngspice's input-referred density (referred to vsp) is doubled to
give the differential input-referred density. The 1 kOhm source resistors are included (about
6 nV/rtHz differential). Prints vn_in_nv (the worse code) and each code's figure at 10 kHz,
100 kHz and 1 MHz. ngspice's onoise/inoise spectra are densities in V/rtHz.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.spice_io import read_wrdata  # noqa: E402
from tcfbench import codes_near, deck, run, run_dir  # noqa: E402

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
noise v(outp,outn) vsp dec 10 10k 1meg
setplot noise1
wrdata noise_c{code}.txt inoise_spectrum
.endc
"""


def density(code):
    run(f"noise_c{code}", deck(f"noise at code {code}", NOISE.format(code=code)))
    d = read_wrdata(os.path.join(run_dir(), f"noise_c{code}.txt"), ["inoise_spectrum"])
    out = {}
    for f in (10e3, 100e3, 1e6):
        k = min(range(len(d.scale)), key=lambda i: abs(d.scale[i] - f))
        if abs(d.scale[k] / f - 1) > 1e-6:
            raise SystemExit(f"noise: {f:g} Hz is not a grid point of the sweep")
        out[f] = 2e9 * float(d["inoise_spectrum"][k])
    return out


def main():
    near, _ = codes_near()
    worst = None
    for tag, n in zip(("1mhz", "2mhz"), near):
        vn = density(n.code)
        print(f"code_{tag} = {n.code}")
        print(f"vn_{tag}_10k_nv = {vn[10e3]:.2f}")
        print(f"vn_{tag}_100k_nv = {vn[100e3]:.2f}")
        print(f"vn_{tag}_1meg_nv = {vn[1e6]:.2f}")
        worst = vn[100e3] if worst is None else max(worst, vn[100e3])
    print(f"vn_in_nv = {worst:.2f}")


if __name__ == "__main__":
    main()
