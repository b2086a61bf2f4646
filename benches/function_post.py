"""Function bench figures"""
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
NAMES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)", "v(x1.xcore.n1p)",
         "v(x1.xcore.n1n)", "v(x1.xcore.xgy.xp)", "v(x1.xcore.xgy.xn)", "v(iref)", "v(vdd)", "i(vdd)",
         "v(x1.vcn1)"]


def window(d, t0, cycles, expr):
    """expr(d) resampled on whole tone periods from t0"""
    return resample_uniform(d.scale, expr(d), t0, int(cycles * FS / F0), FS)


def main():
    # Read the transient
    report("function: reading the power-up transient")
    d = read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function_tran.txt"), NAMES,
                    single_scale=True)

    # Gain and growth (DR-1)
    vin = lambda x: x["v(inp)"] - x["v(inn)"]  # noqa: E731
    vout = lambda x: x["v(outp)"] - x["v(outn)"]  # noqa: E731
    a_in = thd_dbc(window(d, 40e-6, 4, vin), FS, F0).fund_amp
    a_out = thd_dbc(window(d, 40e-6, 4, vout), FS, F0).fund_amp
    a_late = thd_dbc(window(d, 80e-6, 4, vout), FS, F0).fund_amp
    print(f"gain_db = {20 * np.log10(a_out / a_in):.3f}")
    print(f"growth_db = {20 * np.log10(a_late / a_out):.3f}")

    # Node CM errors (DR-10)
    def cm_err(p, n, t0, cycles):
        return 1e3 * float(np.mean(window(d, t0, cycles, lambda x: (x[p] + x[n]) / 2 - x["v(vcm)"])))

    nodes = {f"node{node}": tuple(f"v({net})" for net in NETS["bench"][node]) for node in "1x3"}
    errors = {name: cm_err(p, n, 40e-6, 4) for name, (p, n) in nodes.items()}

    # Print the node CM errors
    for name, err in errors.items():
        print(f"{name}_cm_mv = {err:.3f}")
    print(f"node_cm_worst_mv = {max(abs(err) for err in errors.values()):.3f}")

    # Output CM after the kick
    print(f"vocm_err_mv = {cm_err('v(outp)', 'v(outn)', 90e-6, 2):.3f}")

    # Peak after the kick
    after = (d.scale >= 70e-6)
    ocm = (d["v(outp)"] + d["v(outn)"]) / 2 - d["v(vcm)"]
    print(f"kick_peak_mv = {1e3 * float(np.max(np.abs(ocm[after]))):.3f}")

    # iref compliance and supply current
    iref = window(d, 40e-6, 4, lambda x: x["v(iref)"])
    vdd = window(d, 40e-6, 4, lambda x: x["v(vdd)"])
    print(f"iref_v = {float(np.mean(iref)):.4f}")
    print(f"iref_headroom_v = {float(np.min(vdd - iref)):.4f}")
    print(f"idd_ua = {-1e6 * float(np.mean(window(d, 40e-6, 4, lambda x: x['i(vdd)']))):.3f}")

    # Node 1 vcn headroom
    gap = window(d, 40e-6, 4, lambda x: x["v(vdd)"] - x["v(x1.vcn1)"])
    print(f"vcn1_margin_mv = {1e3 * (float(np.min(gap)) - 0.1):.2f}")


if __name__ == "__main__":
    main()
