"""Power-up bench figures"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.spectrum import resample_uniform, thd_dbc  # noqa: E402
from measure.spice_io import read_wrdata  # noqa: E402
from measure.tone import TONE_HZ as F0  # noqa: E402
from model.topology import NETS  # noqa: E402
from tcfbench import report  # noqa: E402

FS = 64 * F0
NODES = {f"node{node}": tuple(f"v({net})" for net in NETS["bench"][node]) for node in "1x3"}
NAMES = ["v(tlast)", "v(vdd)", "v(vcm)", "v(inp)", "v(inn)"]
NAMES += [v for pair in NODES.values() for v in pair]


def main():
    # Read the transient
    report("powerup: reading the transient")
    d = read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup_tran.txt"), NAMES,
                    single_scale=True)

    # Window from 40 us after the last ramp starts
    last = float(d["v(tlast)"][0])
    start = last + 40e-6
    report(f"powerup: last ramp starts at {last * 1e6:.0f} us, window from {start * 1e6:.0f} us")

    def window(t0, expr):
        return resample_uniform(d.scale, expr(d), t0, int(4 * FS / F0), FS)

    # Node CM errors
    errors = {}
    for name, (p, n) in NODES.items():
        cm = window(start, lambda x: (x[p] + x[n]) / 2 - x["v(vcm)"])
        errors[name] = 1e3 * float(np.mean(cm))
        print(f"{name}_cm_mv = {errors[name]:.3f}")
    print(f"node_cm_worst_mv = {max(abs(e) for e in errors.values()):.3f}")

    # Worst source-to-well forward bias
    wells = [d["v(vcm)"], d["v(inp)"], d["v(inn)"]] + [d[v] for pair in NODES.values() for v in pair]
    print(f"fwd_max_v = {float(np.max(d['v(vdd)'] - np.min(wells, axis=0))):.4f}")

    # Tone growth, next four periods
    vout = lambda x: x["v(outp)"] - x["v(outn)"]  # noqa: E731
    early = thd_dbc(window(start, vout), FS, F0).fund_amp
    late = thd_dbc(window(start + 20e-6, vout), FS, F0).fund_amp
    print(f"tone_mv = {1e3 * early:.3f}")
    print(f"growth_db = {20 * np.log10(late / early):.3f}")


if __name__ == "__main__":
    main()
