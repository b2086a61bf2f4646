"""THD command bench"""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.spectrum import resample_uniform, thd_dbc  # noqa: E402
from measure.spice_io import read_wrdata  # noqa: E402
from measure.tone import TONE_HZ as F0, TONE_VPP as VPP  # noqa: E402
from tcfbench import codes_near, deck, report, run, run_dir  # noqa: E402

FS = 128 * F0
T_SETTLE = 60e-6    # twelve cycles, after which the filter and the CM loops have settled
CYCLES = 8
SWEEP_VPP = (0.02, 0.05, 0.1, 0.2, 0.4)

# Whole filter at a code
TRAN = """
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd-0.2}}
iref vdd iref dc 1u
.param code={code}
{sources}
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter
.control
set num_threads=1
set wr_singlescale
set numdgt=12
tran 5n {tstop} 0 20n
wrdata {name}.txt v(outp,outn)
.endc
"""


def tone_record(code, sources, tstop, name, title):
    """Time points and v(outp,outn) of the filter at code from its sources"""
    # Run and read
    run(name, deck(title, TRAN.format(code=code, sources=sources, tstop=tstop, name=name)))
    d = read_wrdata(os.path.join(run_dir(), f"{name}.txt"), ["v(outp,outn)"], single_scale=True)
    return d.scale, d["v(outp,outn)"]


def thd_at(code, vpp=VPP, name=None):
    """THD of the output for a vpp (differential, V) tone at code"""
    name = name or f"thd_c{code}"

    # Side peak is Vpp/4
    peak = f"{1e3 * vpp / 4:g}m"
    sources = f"vsp sp vcm dc 0 sin(0 {peak} {F0})\nvsn sn vcm dc 0 sin(0 -{peak} {F0})"

    # Run and resample
    t, v = tone_record(code, sources, T_SETTLE + CYCLES / F0, name, f"thd at code {code}")
    v = resample_uniform(t, v, T_SETTLE, int(CYCLES * FS / F0), FS)
    return thd_dbc(v, FS, F0, nharm=9)


def locked():
    """thd_dbc, the worse of the two codes at full scale"""
    near, _ = codes_near()

    # Both codes in turn
    worst = None
    for index, (tag, n) in enumerate(zip(("1mhz", "2mhz"), near), 1):
        report(f"thd: code {n.code}, {index} of 2")
        r = thd_at(n.code)

        # Print the figures
        print(f"code_{tag} = {n.code}")
        print(f"fc_{tag}_mhz = {n.fc_hz / 1e6:.4f}")
        print(f"thd_{tag}_dbc = {r.thd_dbc:.2f}")
        print(f"hd2_{tag}_dbc = {r.harmonics_dbc[2]:.2f}")
        print(f"hd3_{tag}_dbc = {r.harmonics_dbc[3]:.2f}")
        print(f"vout_{tag}_mvpp = {2e3 * r.fund_amp:.2f}")

    # Worse of the two codes
        worst = r.thd_dbc if worst is None else max(worst, r.thd_dbc)
    print(f"thd_dbc = {worst:.2f}")


def sweep():
    """THD against amplitude at both codes, also written to thd_sweep.csv"""
    near, _ = codes_near()
    rows = []
    total = len(near) * len(SWEEP_VPP)

    # Both codes, every amplitude
    for tag, n in zip(("1mhz", "2mhz"), near):
        print(f"code_{tag} = {n.code}")
        print(f"fc_{tag}_mhz = {n.fc_hz / 1e6:.4f}")
        for vpp in SWEEP_VPP:
            mvpp = round(1e3 * vpp)
            report(f"thdsweep: code {n.code}, {mvpp} mVpp, {len(rows) + 1} of {total}")
            r = thd_at(n.code, vpp, name=f"thd_c{n.code}_a{mvpp}")
            rows.append((n.code, mvpp, r.thd_dbc, r.harmonics_dbc[2], r.harmonics_dbc[3]))
            print(f"thd_{tag}_{mvpp}mvpp_dbc = {r.thd_dbc:.2f}")

    # Table for the datasheet plot
    with open(os.path.join(run_dir(), "thd_sweep.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["code", "amplitude_mvpp", "thd_dbc", "hd2_dbc", "hd3_dbc"])
        for code, mvpp, thd, hd2, hd3 in rows:
            out.writerow([code, mvpp, f"{thd:.2f}", f"{hd2:.2f}", f"{hd3:.2f}"])
    report(f"thdsweep: {len(rows)} points in thd_sweep.csv")


if __name__ == "__main__":
    # Locked codes, or the sweep
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="THD against amplitude, outside CI")
    if parser.parse_args().sweep:
        sweep()
    else:
        locked()
