"""Gyrator node capacitances"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.admittance import gyrator_port  # noqa: E402
from measure.spice_io import read_wrdata  # noqa: E402
from tcfbench import report  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")

    # Reference G at 100 kHz
    g = read_wrdata(os.path.join(run_dir, "gyrator_g.txt"), ["g"])["g"][0]

    # Fit each port, a side
    for port in ("a", "b"):
        report(f"gyrator: fitting port {port}")
        data = read_wrdata(os.path.join(run_dir, f"gyrator_y{port}.txt"), [f"y{port}"],
                           complex_values=True)
        fit = gyrator_port(data.scale, data[f"y{port}"], g)

        # Print the fit
        print(f"c{port}_ff = {1e15 * fit.c_port:.1f}")
        print(f"cx_from_{port}_ff = {1e15 * fit.c_x:.1f}")
        print(f"l_fit_from_{port}_uh = {1e6 * fit.c_x / g ** 2:.1f}")
        print(f"fit_error_{port}_pct = {100 * fit.worst_error:.3f}")


if __name__ == "__main__":
    main()
