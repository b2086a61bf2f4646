"""Block runs read into the model"""

import os

import numpy as np

from measure.errors import MeasurementError
from measure.spice_io import read_wrdata
from .filter import Core, ModelError

# The decks drive a core's input with +vd/2 and -vd/2 and its output with +vo/2 and -vo/2. Each
# port has an ammeter whose current flows out of the block.
CURVE_DEGREE = 9
CURVE_TOLERANCE = 2e-3


def ammeters(kind):
    return [f"i(va_{kind}_op)", f"i(va_{kind}_on)", f"i(va_{kind}_ip)", f"i(va_{kind}_in)"]


def _read(path, names, **options):
    try:
        return read_wrdata(path, names, **options)
    except MeasurementError as exc:
        raise ModelError(f"block run: {exc}") from None


def _half(data, kind, port):
    """Half-circuit current out of a core's port pair: (p - n) / 2"""
    return (data[f"i(va_{kind}_{port}p)"] - data[f"i(va_{kind}_{port}n)"]) / 2


def fit_curve(v_half, current):
    """Odd polynomial through the delivered current against the half input voltage"""
    v_half = np.asarray(v_half, dtype=float)
    current = np.asarray(current, dtype=float) - np.interp(0.0, v_half, current)

    # Odd powers, least squares
    powers = np.arange(1, CURVE_DEGREE + 1, 2)
    basis = v_half[:, None] ** powers[None, :]
    coef, *_ = np.linalg.lstsq(basis, current, rcond=None)

    # Check the fit
    error = np.max(np.abs(basis @ coef - current)) / np.max(np.abs(current))
    if error > CURVE_TOLERANCE:
        raise ModelError(f"odd polynomial misses the core's curve by {100 * error:.2f}%")

    # Full polynomial, odd terms only
    poly = np.zeros(CURVE_DEGREE + 1)
    poly[CURVE_DEGREE - powers] = coef
    return poly


def read_cores(folder, tag, kinds):
    """Each core configuration from the DC sweep, the two AC runs and the noise runs of one deck"""
    # Read the runs
    names = [name for kind in kinds for name in ammeters(kind)]
    dc = _read(os.path.join(folder, f"{tag}_dc.txt"), names, single_scale=True)
    drive_in = _read(os.path.join(folder, f"{tag}_acin.txt"), names, complex_values=True,
                     single_scale=True)
    drive_out = _read(os.path.join(folder, f"{tag}_acout.txt"), names, complex_values=True,
                      single_scale=True)
    if drive_in.scale.size < 2 or drive_out.scale.size != drive_in.scale.size:
        raise ModelError(f"{tag}: the AC runs must hold the same two or more frequencies")
    omega = 2 * np.pi * drive_in.scale[-1]

    # One core a kind
    cores = {}
    for kind in kinds:
        noise = _read(os.path.join(folder, f"{tag}_noise_{kind}.txt"), ["onoise_spectrum"])

        # y-parameters into the block
        y11 = -_half(drive_in, kind, "i") / 0.5
        y21 = -_half(drive_in, kind, "o") / 0.5
        y22 = -_half(drive_out, kind, "o") / 0.5
        y12 = -_half(drive_out, kind, "i") / 0.5
        c_io = -y12[-1].imag / omega

        # Build and check the core
        core = Core(g=y21[0].real, go=y22[0].real, c_in=y11[-1].imag / omega - c_io,
                    c_out=y22[-1].imag / omega - c_io, c_io=c_io,
                    curve=fit_curve(dc.scale / 2, _half(dc, kind, "o")),
                    noise_freq=noise.scale, noise_psd=noise["onoise_spectrum"] ** 2)
        if not (core.g > 0 and core.go > 0):
            raise ModelError(f"{tag} {kind}: G {core.g:.3g} S and go {core.go:.3g} S must be positive")
        cores[kind] = core
    return cores


def mismatch_sigma(samples):
    """Sample sigma of a table of offsets; at least three samples"""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise ModelError(f"mismatch table: needs three or more finite samples, has {values.size}")
    return float(np.std(values, ddof=1))


def read_gyrator(folder, tag):
    """(G, C), 4 x 4 half-circuit, of the gyrator's devices from its three AC runs"""
    nodes = ("1", "x", "3")
    names = [f"i(va_g{node}_o{side})" for node in nodes for side in "pn"]
    g, c = np.zeros((4, 4)), np.zeros((4, 4))

    # One run a driven node
    for column, driven in enumerate(nodes, start=1):
        data = _read(os.path.join(folder, f"{tag}_gy{driven}.txt"), names, complex_values=True,
                     single_scale=True)
        if data.scale.size < 2:
            raise ModelError(f"{tag}: the gyrator's AC run must hold two or more frequencies")
        omega = 2 * np.pi * data.scale[-1]
        for row, node in enumerate(nodes, start=1):
            y = -_half(data, f"g{node}", "o") / 0.5
            g[row, column] = y[0].real
            c[row, column] = y[-1].imag / omega
    return g, c
