"""Cutoff bench figures"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.codes import nearest_codes, worst_of_codes  # noqa: E402
from measure.cutoff import atten_at_hz, cutoff_hz, fc_range, step_pct  # noqa: E402
from tcfbench import report, responses, run_dir  # noqa: E402


def main():
    # Cutoff and 3 fc attenuation
    report("cutoff: reading the 64 responses")
    fc, atten = {}, {}
    for code, (freq, gain_db) in responses(run_dir()).items():
        fc[code] = cutoff_hz(freq, gain_db, ref_hz=10e3)
        atten[code] = atten_at_hz(freq, gain_db, 3 * fc[code], ref_hz=10e3)

    # Range, step, worst stop band
    rng = fc_range(fc)
    step = step_pct(fc)
    worst_code, worst_atten = worst_of_codes(atten, "min")
    near = nearest_codes(fc, targets=(1.0e6, 2.0e6))

    # Print the figures
    print(f"fc_lo_mhz = {rng.fc_lo / 1e6:.4f}")
    print(f"fc_hi_mhz = {rng.fc_hi / 1e6:.4f}")
    print(f"step_pct = {step.step_pct:.3f}")
    print(f"step_code = {step.code}")
    print(f"monotonic = {int(step.monotonic)}")
    print(f"atten_3fc_db = {worst_atten:.2f}")
    print(f"atten_code = {worst_code}")

    # Codes nearest the targets
    for tag, n in zip(("1mhz", "2mhz"), near):
        print(f"code_{tag} = {n.code}")
        print(f"fc_at_code_{tag}_mhz = {n.fc_hz / 1e6:.4f}")

    # A few codes between
    for code in (0, 16, 32, 48, 63):
        print(f"fc_c{code}_mhz = {fc[code] / 1e6:.4f}")


if __name__ == "__main__":
    main()
