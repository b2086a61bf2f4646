"""Command bench helpers"""
import os
import re
import subprocess
import sys

import numpy as np

from measure.codes import nearest_codes
from measure.cutoff import cutoff_hz
from measure.spice_io import read_wrdata

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LEVELS = ["cells/tcf_core.spice", "cells/towchannelfilter.spice"]


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or printed an error"""


def report(text):
    """Progress line on stderr, because signoff reads the figures on stdout"""
    print(text, file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def run_dir():
    return env("SIGNOFF_DIR")


def deck(title, body):
    """Deck around signoff's header and leaf cells, the upper levels and the fixture"""
    lines = [f"* {title}", f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {os.path.join(ROOT, p)}" for p in LEVELS]
    lines += [f".include {os.path.join(ROOT, 'benches/fixture.spice')}", body.strip(), ".end", ""]
    return "\n".join(lines)


def run(name, text, minutes=20):
    """Run NAME.sp in the run folder; return the log or raise BenchError"""
    folder = run_dir()

    # Write the deck
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)

    # Run ngspice
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError as exc:
        raise BenchError("ngspice is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from exc

    # Keep the log
    out = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(out)

    # Look for errors
    bad = [ln for ln in out.splitlines() if re.search(r"\berror\b|no simulations run|singular", ln, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {' | '.join(bad[:5])}")
    return out


def cutoff_by_code():
    """Cutoff of every code from the cutoff bench's own deck, run here: {code: Hz}"""
    with open(os.path.join(ROOT, "benches/cutoff.spice")) as f:
        text = f.read()

    # Drop what deck() supplies
    body = "\n".join(ln for ln in text.splitlines()[1:]
                     if not ln.startswith(".include") and ln.strip() != ".end")

    # Run and find each cutoff
    report("code search: AC response at all 64 codes")
    run("search", deck("code search: AC response at all 64 codes", body))
    return {code: cutoff_hz(f, g, ref_hz=10e3) for code, (f, g) in responses(run_dir()).items()}


def responses(folder):
    """{code: (freq, gain_db)} from the cutoff deck's files cut_c0.txt to cut_c63.txt"""
    out = {}
    for code in range(64):
        d = read_wrdata(os.path.join(folder, f"cut_c{code}.txt"), ["v(outp,outn)"],
                        complex_values=True)
        out[code] = (d.scale, 20 * np.log10(np.abs(d["v(outp,outn)"])))
    return out


def codes_near(targets=(1.0e6, 2.0e6)):
    """Codes whose cutoff is nearest each target in ratio, and the whole table"""
    fc = cutoff_by_code()
    near = nearest_codes(fc, targets)
    for n in near:
        report(f"code search: code {n.code} for {n.target_hz / 1e6:g} MHz ({n.fc_hz / 1e6:.3f} MHz)")
    return near, fc
