"""Power command bench"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.spice_io import read_wrdata  # noqa: E402
from tcfbench import codes_near, deck, report, run, run_dir  # noqa: E402

# The iref source hangs from vdd, so its 1 uA is counted.
TRAN = """
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd-0.2}}
iref vdd iref dc 1u
.param code={code}
vsp sp vcm dc 0
vsn sn vcm dc 0
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter
.control
set num_threads=1
set wr_singlescale
set numdgt=12
tran 10n 60u 0 100n
wrdata power_c{code}.txt v(vdd) i(vdd)
.endc
"""


def main():
    # Find the code and run
    near, _ = codes_near(targets=(2.0e6,))
    code = near[0].code
    report(f"power: code {code}, 60 us transient")
    run("power", deck(f"power at code {code}", TRAN.format(code=code)))

    # Read the supply
    d = read_wrdata(os.path.join(run_dir(), f"power_c{code}.txt"), ["v(vdd)", "i(vdd)"],
                    single_scale=True)

    # Average the last 20 us
    t = d.scale
    w = (t >= 40e-6) & (t <= 60e-6)
    if w.sum() < 10:
        raise SystemExit("power: too few time points in the averaging window")
    p = -d["v(vdd)"] * d["i(vdd)"]
    mean = np.trapezoid(p[w], t[w]) / (t[w][-1] - t[w][0])

    # Print the figures
    print(f"code_2mhz = {code}")
    print(f"fc_2mhz_mhz = {near[0].fc_hz / 1e6:.4f}")
    print(f"power_uw = {1e6 * mean:.3f}")


if __name__ == "__main__":
    main()
