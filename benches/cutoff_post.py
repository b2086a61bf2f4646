"""Post-processing of benches/cutoff.spice: cutoff against code, its range, steps and stop band.

Reads cut_c0.txt .. cut_c63.txt (AC response, v(outp,outn) over 10 kHz to 30 MHz) from
$SIGNOFF_DIR and prints `name = number` lines:
  fc_lo_mhz, fc_hi_mhz   lowest and highest cutoff over the 64 codes (3.01 dB under the 10 kHz gain)
  step_pct               largest step between adjacent codes, 100 |fc[k+1]/fc[k] - 1|
  atten_3fc_db           worst (smallest) attenuation at 3 fc below the 10 kHz gain, over the codes
  monotonic              1 if fc rises with every code step, else 0
  code_1mhz, code_2mhz   the codes nearest 1.0 and 2.0 MHz (in ratio) and their cutoffs
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.codes import nearest_codes, worst_of_codes  # noqa: E402
from measure.cutoff import atten_at_hz, cutoff_hz, fc_range, step_pct  # noqa: E402
from tcfbench import responses, run_dir  # noqa: E402


def main():
    fc, atten = {}, {}
    for code, (freq, gain_db) in responses(run_dir()).items():
        fc[code] = cutoff_hz(freq, gain_db, ref_hz=10e3)
        atten[code] = atten_at_hz(freq, gain_db, 3 * fc[code], ref_hz=10e3)
    rng = fc_range(fc)
    step = step_pct(fc)
    worst_code, worst_atten = worst_of_codes(atten, "min")
    near = nearest_codes(fc, targets=(1.0e6, 2.0e6))
    print(f"fc_lo_mhz = {rng.fc_lo / 1e6:.4f}")
    print(f"fc_hi_mhz = {rng.fc_hi / 1e6:.4f}")
    print(f"step_pct = {step.step_pct:.3f}")
    print(f"step_code = {step.code}")
    print(f"monotonic = {int(step.monotonic)}")
    print(f"atten_3fc_db = {worst_atten:.2f}")
    print(f"atten_code = {worst_code}")
    for tag, n in zip(("1mhz", "2mhz"), near):
        print(f"code_{tag} = {n.code}")
        print(f"fc_at_code_{tag}_mhz = {n.fc_hz / 1e6:.4f}")
    for code in (0, 16, 32, 48, 63):
        print(f"fc_c{code}_mhz = {fc[code] / 1e6:.4f}")


if __name__ == "__main__":
    main()
