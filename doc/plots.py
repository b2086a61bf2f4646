"""Datasheet plots"""
import argparse
import csv
import glob
import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure.cutoff import cutoff_hz  # noqa: E402
from measure.spice_io import read_wrdata  # noqa: E402
from function_post import NAMES as FUNCTION_NAMES  # noqa: E402
from tcfbench import responses  # noqa: E402

OUT = os.path.dirname(os.path.abspath(__file__))
DPI = 100


def progress(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


def save(figure, name):
    # Render to memory
    path = os.path.join(OUT, name)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)

    # Store 64 colours, so that each committed PNG stays at a few tens of kB.
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    progress(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def response(cutoff_dir):
    progress(f"response over codes from {cutoff_dir}")
    curves = responses(cutoff_dir)
    figure, (gain_axis, cutoff_axis) = plt.subplots(1, 2, figsize=(8, 3.6))

    # Gain at every eighth code
    for code in list(range(0, 64, 8)) + [63]:
        freq, gain_db = curves[code]
        gain_axis.semilogx(freq, gain_db, lw=1, label=f"code {code}")
    gain_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_ylim(-60, 5)
    gain_axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=6, ncol=2)
    gain_axis.set_title("differential gain", fontsize=9)

    # Cutoff against code
    cutoff_mhz = [cutoff_hz(*curves[code], ref_hz=10e3) / 1e6 for code in range(64)]
    cutoff_axis.plot(range(64), cutoff_mhz, ".-", ms=3)
    for level in (1.0, 2.0):
        cutoff_axis.axhline(level, color="gray", lw=0.8)
    cutoff_axis.set_xlabel("code")
    cutoff_axis.set_ylabel("cutoff (MHz)")
    cutoff_axis.grid(True, alpha=0.3)
    cutoff_axis.set_title("cutoff against code", fontsize=9)
    save(figure, "response.png")


def powerup(function_dir):
    progress(f"power-up from {function_dir}")
    data = read_wrdata(os.path.join(function_dir, "function_tran.txt"), FUNCTION_NAMES,
                       single_scale=True)
    time_us = data.scale * 1e6

    # Levels and signals
    figure, (level_axis, signal_axis) = plt.subplots(2, 1, figsize=(8, 4), sharex=True)

    # Supplies and output CM
    level_axis.plot(time_us, data["v(vdd)"], lw=1, label="vdd")
    level_axis.plot(time_us, data["v(vcm)"], lw=1, label="vcm")
    level_axis.plot(time_us, (data["v(outp)"] + data["v(outn)"]) / 2, lw=1, label="output CM")
    level_axis.set_ylabel("V")
    level_axis.legend(fontsize=7, loc="lower right")
    level_axis.grid(True, alpha=0.3)
    level_axis.set_title("power-up at code 32, 200 kHz tone, 50 mV CM kick at 70 us", fontsize=9)

    # Differential input and output
    signal_axis.plot(time_us, 1e3 * (data["v(inp)"] - data["v(inn)"]), lw=0.8, label="input")
    signal_axis.plot(time_us, 1e3 * (data["v(outp)"] - data["v(outn)"]), lw=0.8, label="output")
    signal_axis.set_xlabel("time (us)")
    signal_axis.set_ylabel("differential (mV)")
    signal_axis.legend(fontsize=7, loc="lower right")
    signal_axis.grid(True, alpha=0.3)
    save(figure, "powerup.png")


def noise_density(noise_dir):
    progress(f"input noise density from {noise_dir}")
    # Find the codes
    files = glob.glob(os.path.join(noise_dir, "noise_c*.txt"))
    if not files:
        raise SystemExit(f"plots: {noise_dir} holds no noise_c*.txt")
    codes = sorted(int(re.search(r"noise_c(\d+)\.txt$", path).group(1)) for path in files)

    figure, axis = plt.subplots(figsize=(6, 3.6))

    # Twice the density referred to vsp
    for code in codes:
        data = read_wrdata(os.path.join(noise_dir, f"noise_c{code}.txt"), ["inoise_spectrum"])
        axis.semilogx(data.scale, 2e9 * data["inoise_spectrum"], lw=1.2, label=f"code {code}")

    # Limit and axes
    axis.plot([100e3], [300], "kx", label="limit at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("differential input-referred noise density", fontsize=9)
    save(figure, "noise_density.png")


def find_sweep(path):
    if os.path.isfile(path):
        return path
    found = sorted(glob.glob(os.path.join(path, "**", "thd_sweep.csv"), recursive=True))
    if len(found) != 1:
        raise SystemExit(f"plots: expected one thd_sweep.csv under {path}, found {len(found)}")
    return found[0]


def thd_amplitude(sweep):
    path = find_sweep(sweep)
    progress(f"THD against amplitude from {path}")

    # Read the sweep by code
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        expected = ["code", "amplitude_mvpp", "thd_dbc", "hd2_dbc", "hd3_dbc"]
        if reader.fieldnames != expected:
            raise SystemExit(f"plots: {path} has columns {reader.fieldnames}, not {expected}")
        for row in reader:
            point = [float(row[name]) for name in expected[1:]]
            rows.setdefault(int(row["code"]), []).append(point)

    figure, axis = plt.subplots(figsize=(6, 3.6))

    # THD solid, HD2 dashed
    for code, points in sorted(rows.items()):
        table = np.array(sorted(points))
        line, = axis.semilogx(table[:, 0], table[:, 1], "o-", ms=3, lw=1.2,
                              label=f"code {code}, THD")
        axis.semilogx(table[:, 0], table[:, 2], "--", lw=0.8, color=line.get_color(),
                      label=f"code {code}, HD2")

    # Limit, stretch goal, full scale
    axis.axhline(-40, color="gray", lw=0.8)
    axis.axhline(-50, color="gray", lw=0.8, ls=":")
    axis.axvline(100, color="gray", lw=0.6)
    axis.set_xlabel("differential input amplitude (mVpp)")
    axis.set_ylabel("dBc")
    amplitudes = sorted({point[0] for points in rows.values() for point in points})
    axis.set_xticks(amplitudes, [f"{value:g}" for value in amplitudes])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("distortion of a 200 kHz tone", fontsize=9)
    save(figure, "thd_amplitude.png")


def main():
    # Read the run folders
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("cutoff_dir", help="cutoff run folder (cut_c0.txt to cut_c63.txt)")
    parser.add_argument("function_dir", help="function run folder (function_tran.txt)")
    parser.add_argument("noise_dir", help="noise run folder (noise_cNN.txt)")
    parser.add_argument("--thd-sweep", help="thd_sweep.csv, or a folder that holds exactly one")
    args = parser.parse_args()

    # Response, power-up and noise
    response(args.cutoff_dir)
    powerup(args.function_dir)
    noise_density(args.noise_dir)

    # Skip the sweep plot only when no sweep is named
    if args.thd_sweep:
        thd_amplitude(args.thd_sweep)
    else:
        progress("no --thd-sweep given, doc/thd_amplitude.png left as it is")


if __name__ == "__main__":
    main()
