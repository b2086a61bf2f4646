"""Shared by the command benches (thd, noise, power): decks around signoff's header and netlist.

A command bench runs once a corner (and sample). signoff gives, in the environment, the header
(models, corner, temperature, .param vdd) as $SIGNOFF_HEADER, the leaf cells as $SIGNOFF_NETLIST
and the run folder $SIGNOFF_DIR. The decks written here include both, then the levels above the
leaves (gyrator, tcf_core, towchannelfilter) and benches/fixture.spice, and run in $SIGNOFF_DIR.
A failed simulation raises BenchError, and the bench exits non-zero.
"""
import os
import re
import subprocess

import numpy as np

from measure.codes import nearest_codes
from measure.cutoff import cutoff_hz
from measure.spice_io import read_wrdata

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LEVELS = ["cells/tcf_core.spice", "cells/towchannelfilter.spice"]


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or printed an error."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def run_dir():
    return env("SIGNOFF_DIR")


def deck(title, body):
    """A deck: title, signoff's header and leaf cells, the upper levels, the fixture, then body."""
    lines = [f"* {title}", f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {os.path.join(ROOT, p)}" for p in LEVELS]
    lines += [f".include {os.path.join(ROOT, 'benches/fixture.spice')}", body.strip(), ".end", ""]
    return "\n".join(lines)


def run(name, text, minutes=20):
    """Write NAME.sp in the run folder and run ngspice on it; return its output or raise."""
    folder = run_dir()
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError as exc:
        raise BenchError("ngspice is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from exc
    out = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(out)
    bad = [ln for ln in out.splitlines() if re.search(r"\berror\b|no simulations run|singular", ln, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {' | '.join(bad[:5])}")
    return out


def cutoff_by_code():
    """Cutoff (Hz) of every code, from the cutoff bench's own deck run here: {code: fc}."""
    with open(os.path.join(ROOT, "benches/cutoff.spice")) as f:
        text = f.read()
    # the cutoff deck, with its includes resolved here (signoff resolves $ROOT for plain decks)
    body = "\n".join(ln for ln in text.splitlines()[1:]
                     if not ln.startswith(".include") and ln.strip() != ".end")
    run("search", deck("code search: AC response at all 64 codes", body))
    return {code: cutoff_hz(f, g, ref_hz=10e3) for code, (f, g) in responses(run_dir()).items()}


def responses(folder):
    """{code: (freq, gain_db)} from the files cut_c0.txt .. cut_c63.txt of the cutoff deck."""
    out = {}
    for code in range(64):
        d = read_wrdata(os.path.join(folder, f"cut_c{code}.txt"), ["v(outp,outn)"],
                        complex_values=True)
        out[code] = (d.scale, 20 * np.log10(np.abs(d["v(outp,outn)"])))
    return out


def codes_near(targets=(1.0e6, 2.0e6)):
    """The codes whose cutoff is nearest each target (in ratio), with the whole table."""
    fc = cutoff_by_code()
    return nearest_codes(fc, targets), fc
