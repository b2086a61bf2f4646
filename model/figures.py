"""Long-record SNDR and two-tone IIP3"""

import numpy as np

from measure.intermod import two_tone
from measure.tone import TONE_HZ, TONE_VPP
from .filter import BOLTZMANN, ModelError
from .topology import INDEX, NODES, TOPOLOGY

FS = 25.6e6
SETTLE = 1024
FULL_SCALE = TONE_VPP / 2   # differential, peak
TWO_TONE_BINS = (90, 110)   # 180 and 220 kHz in 12800 points, as the transistor run
TWO_TONE_LEVEL = 0.01       # 20 mVpp differential a tone, peak
NOISE_SEED = 5


def shaped_noise(psd, n, fs, rng):
    """A sequence of n samples whose one-sided density follows psd(f) (unit^2/Hz)"""
    freq = np.fft.rfftfreq(n, 1 / fs)
    freq[0] = freq[1]
    spectrum = np.fft.rfft(rng.standard_normal(n)) * np.sqrt(psd(freq) * fs / 2)
    return np.fft.irfft(spectrum, n)


def node_noise(ladder, n, fs, rng):
    """Noise current into each node of the half-circuit, n x 4 (A)"""
    currents = np.zeros((n, len(NODES)))
    for name, _, _, out, _ in TOPOLOGY:
        core = ladder.cores[name]
        currents[:, INDEX[out]] += shaped_noise(lambda f: core.noise_at(f) / 2, n, fs, rng)
    return currents


def sndr(ladder, samples=32768):
    """SNDR (dB) of the full-scale tone over the whole record, noise included

    Everything but DC and the tone's bin counts as noise and distortion, up to FS / 2.
    """
    # Coherent record
    n = SETTLE + samples
    cycles = round(TONE_HZ * samples / FS)
    if abs(cycles - TONE_HZ * samples / FS) > 1e-9:
        raise ModelError("the tone is not coherent in the record")

    # Tone plus source noise
    rng = np.random.default_rng(NOISE_SEED)
    t = np.arange(n) / FS
    source = FULL_SCALE / 2 * np.sin(2 * np.pi * TONE_HZ * t)
    kelvin = 273.15 + ladder.temp_c
    source = source + shaped_noise(lambda f: 2 * BOLTZMANN * kelvin * ladder.r_source
                                   + 0 * f, n, FS, rng)

    # Simulate with node noise
    out = 2 * ladder.simulate(source, FS, noise=node_noise(ladder, n, FS, rng))[SETTLE:]

    # Signal against the rest
    power = np.abs(np.fft.rfft(out)) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ModelError("no noise or distortion in the record")
    return float(10 * np.log10(signal / rest))


def iip3(ladder, samples=12800):
    """Input IIP3 (V peak differential a tone) from two noiseless tones"""
    # Two tones on exact bins
    f1, f2 = (k * FS / samples for k in TWO_TONE_BINS)
    t = np.arange(SETTLE + samples) / FS
    half = TWO_TONE_LEVEL / 2
    source = half * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))

    # Simulate and fit
    out = 2 * ladder.simulate(source, FS)[SETTLE:]
    return two_tone(out, FS, f1, f2, TWO_TONE_LEVEL).iip3
