"""Gm-C ladder state equations"""

from dataclasses import dataclass, field, replace

import numpy as np

from measure.cutoff import cutoff_hz
from .topology import GYRATOR_CORES, INDEX, NOISE_GROUPS, TOPOLOGY

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """Model input that is missing, empty or cannot be used."""


@dataclass
class Core:
    """One gm_core in the half-circuit at its own bias

    ``curve`` gives the current delivered into the output node against the half input voltage
    (odd polynomial, highest power first); its slope at zero is -g.
    """

    g: float
    go: float
    c_in: float
    c_out: float
    c_io: float
    curve: np.ndarray
    noise_freq: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_psd: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def current(self, v):
        return np.polyval(self.curve, v)

    def noise_at(self, f):
        if self.noise_freq.size < 2:
            raise ModelError("core has no noise spectrum")
        return np.exp(np.interp(np.log(f), np.log(self.noise_freq), np.log(self.noise_psd)))


@dataclass
class Ladder:
    """C dv/dt = -G v + b vs + sum of s_k r_k(v_in,k), half-circuit, v = (vi, v1, vx, v3)

    G and C hold every linear part: the undrawn cores one by one, the gyrator as the block that it
    is (its devices' admittance, with its cores and CMFBs inside), and the netlist's capacitors.
    r_k is what a core's curve adds to its slope at zero.
    """

    cores: dict                 # TOPOLOGY name -> Core
    gyrator: tuple              # (G, C) 4 x 4 of the gyrator's devices, half-circuit
    node_caps: np.ndarray       # 4 x 4 capacitance matrix of the netlist's capacitors
    r_source: float
    temp_c: float = 27.0
    wells: np.ndarray = field(default_factory=lambda: np.zeros((4, 4)))   # part of node_caps

    def with_wells(self, factor):
        """The same ladder with the wells' capacitance to substrate scaled by factor"""
        wells = np.asarray(self.wells, dtype=float)
        if wells.shape != (4, 4) or not wells.any():
            raise ModelError("the ladder has no well capacitance to scale")
        return replace(self, node_caps=self.node_caps + (factor - 1) * wells, wells=factor * wells)

    def _undrawn(self):
        for name, _, a, b, sign in TOPOLOGY:
            if name not in GYRATOR_CORES:
                yield self.cores[name], INDEX[a], INDEX[b], sign

    def capacitance(self):
        c = np.array(self.node_caps, dtype=float) + self.gyrator[1]
        for core, i, o, sign in self._undrawn():
            c[i, i] += core.c_in + core.c_io
            c[o, o] += core.c_out + core.c_io
            c[i, o] -= sign * core.c_io
            c[o, i] -= sign * core.c_io
        return c

    def conductance(self):
        g = np.array(self.gyrator[0], dtype=float)
        g[0, 0] += 1 / self.r_source
        for core, i, o, sign in self._undrawn():
            g[o, o] += core.go
            g[o, i] += sign * core.g
        return g

    def source(self):
        b = np.zeros(4)
        b[0] = 1 / self.r_source
        return b

    def response(self, freq):
        """v3 / vs at each frequency: the differential gain"""
        c, g, b = self.capacitance(), self.conductance(), self.source()
        out = []
        for f in np.atleast_1d(freq):
            v = np.linalg.solve(2j * np.pi * f * c + g, b)
            out.append(v[INDEX["3"]])
        return np.array(out)

    def cutoff(self, freq=None):
        if freq is None:
            freq = np.logspace(4, np.log10(30e6), 301)
        gain = 20 * np.log10(np.abs(self.response(freq)))
        return cutoff_hz(freq, gain, ref_hz=10e3)

    def transimpedance(self, f):
        """v3 per unit current injected at each node, at f (Hz)"""
        y = 2j * np.pi * f * self.capacitance() + self.conductance()
        return np.linalg.solve(y.T, np.eye(4)[INDEX["3"]])

    def input_noise(self, f):
        """Differential input noise density (V^2/Hz) at f and each group's part of it"""
        gain = abs(self.response([f])[0])
        z = self.transimpedance(f)
        # Source, then each core
        parts = {"source": 8 * BOLTZMANN * (273.15 + self.temp_c) * self.r_source}
        for name, kind, _, b, _ in TOPOLOGY:
            group = NOISE_GROUPS.get(kind, "gyrator")
            density = 2 * abs(z[INDEX[b]]) ** 2 * self.cores[name].noise_at(f) / gain ** 2
            parts[group] = parts.get(group, 0.0) + density
        return sum(parts.values()), parts

    def output_offset(self, sources):
        """Sigma of the differential output offset from independent offset currents

        ``sources`` lists (node, sigma of the half-circuit current into it, A).
        """
        z = self.transimpedance(0.0)
        variance = sum((2 * z[INDEX[node]].real * sigma) ** 2 for node, sigma in sources)
        return float(np.sqrt(variance))

    def _remainders(self):
        """Input and output node, sign and curve of every core, the slope at zero taken off"""
        # Curves without their slope
        inputs, outputs, signs, curves = [], [], [], []
        for name, _, a, b, sign in TOPOLOGY:
            curve = np.array(self.cores[name].curve, dtype=float)
            curve[-2] = 0.0
            inputs.append(INDEX[a])
            outputs.append(INDEX[b])
            signs.append(sign)
            curves.append(curve)

        # Scatter matrix and padded curves
        scatter = np.zeros((4, len(inputs)))
        scatter[outputs, range(len(inputs))] = signs
        width = max(len(curve) for curve in curves)
        padded = [np.concatenate([np.zeros(width - len(curve)), curve]) for curve in curves]
        return np.array(inputs), scatter, np.array(padded).T

    def simulate(self, vs, fs, noise=None):
        """v3 for the source samples ``vs`` at rate fs, by trapezoidal steps

        Each step solves (2 C fs + G) v = 2 C fs v_old + f_old + b vs + r(v) by fixed-point
        iteration on r, what the cores' curves add beyond their slopes at zero, so the linear part
        is exactly the response's. ``noise`` (n x 4, A) adds a current into each node.
        """
        c, g, b = self.capacitance(), self.conductance(), self.source()
        inputs, scatter, coefficients = self._remainders()
        n = len(vs)
        drive = np.outer(vs, b) + (0 if noise is None else np.asarray(noise))

        # Nonlinear remainder r(v)
        def remainder(v):
            x = v[inputs]
            total = np.zeros_like(x)
            for row in coefficients:
                total = total * x + row
            return scatter @ total

        # Trapezoidal step matrix
        step = 2 * c * fs
        solve = np.linalg.inv(step + g)

        # Solve the DC start
        v = np.linalg.solve(g, drive[0])
        for _ in range(100):
            update = np.linalg.solve(g, drive[0] + remainder(v))
            if np.max(np.abs(update - v)) < 1e-13:
                break
            v = update

        # Step through the samples
        out = np.empty(n)
        out[0] = v[INDEX["3"]]
        f_old = drive[0] - g @ v + remainder(v)
        for k in range(1, n):
            known = step @ v + f_old + drive[k]
            guess = v
            for _ in range(50):
                update = solve @ (known + remainder(guess))
                if np.max(np.abs(update - guess)) < 1e-13:
                    break
                guess = update
            else:
                raise ModelError(f"the step at sample {k} did not converge")
            v = update
            f_old = drive[k] - g @ v + remainder(v)
            out[k] = v[INDEX["3"]]
        return out
