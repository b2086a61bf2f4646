#!/usr/bin/env python3
"""Model test cases"""

import os

import numpy as np

# Output folder
HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model")

# Known core and gyrator
G, GO, C_IN, C_OUT, C_IO, K3, I0 = 10e-6, 2e-6, 400e-15, 50e-15, 80e-15, 2e-4, 5e-6
FREQ = np.array([1e4, 10 ** 4.5, 1e5, 10 ** 5.5, 1e6])
GYRATOR_G = np.array([[3e-7, 10e-6, 0.0], [-10e-6, 2e-7, 10e-6], [0.0, -10e-6, 3e-7]])
GYRATOR_C = np.array([[1.1e-12, 10e-15, 0.0], [10e-15, 2.1e-12, -9e-15], [0.0, -9e-15, 1.2e-12]])


# Model bench layout, no names
def write(name, scale, columns):
    rows = []
    for k, x in enumerate(scale):
        values = []
        for column in columns:
            value = column[k]
            values += [value.real, value.imag] if np.iscomplexobj(column) else [value]
        rows.append(" ".join(f"{v:.9e}" for v in [x] + values))
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(rows) + "\n")


def main():
    os.makedirs(HERE, exist_ok=True)

    # DC sweep around I0
    vd = np.arange(-0.3, 0.3001, 0.005)
    curve = lambda v: -G * v + K3 * v ** 3
    zero = np.zeros_like(vd)
    write("c0_dc.txt", vd, [I0 + curve(vd / 2), I0 + curve(-vd / 2), zero, zero])

    # Half-volt AC drive a side
    s = 2j * np.pi * FREQ
    y11, y21 = s * (C_IN + C_IO), G - s * C_IO
    y22, y12 = GO + s * (C_OUT + C_IO), -s * C_IO
    write("c0_acin.txt", FREQ, [-0.5 * y21, 0.5 * y21, -0.5 * y11, 0.5 * y11])
    write("c0_acout.txt", FREQ, [-0.5 * y22, 0.5 * y22, -0.5 * y12, 0.5 * y12])

    # Noise, 1/f corner 100 kHz
    noise_freq = np.logspace(3, 8, 51)
    write("c0_noise_gi.txt", noise_freq, [1e-12 * np.sqrt(1 + 1e5 / noise_freq)])

    # Gyrator, each node driven
    for column, node in enumerate("1x3"):
        y = GYRATOR_G[:, column][None, :] + s[:, None] * GYRATOR_C[:, column][None, :]
        columns = []
        for row in range(3):
            columns += [-0.5 * y[:, row], 0.5 * y[:, row]]
        write(f"c0_gy{node}.txt", FREQ, columns)

    # Garbled DC sweep, short line
    with open(os.path.join(HERE, "c0_dc.txt")) as handle:
        lines = handle.read().splitlines()
    lines[7] = " ".join(lines[7].split()[:3])

    # Copy the rest unchanged
    os.makedirs(os.path.join(HERE, "garbled"), exist_ok=True)
    for name in os.listdir(HERE):
        if name.startswith("c0_") and name != "c0_dc.txt":
            with open(os.path.join(HERE, name)) as source, \
                    open(os.path.join(HERE, "garbled", name), "w") as copy:
                copy.write(source.read())

    # Write the garbled sweep
    with open(os.path.join(HERE, "garbled", "c0_dc.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"make_model_cases: wrote {HERE}")


if __name__ == "__main__":
    main()
