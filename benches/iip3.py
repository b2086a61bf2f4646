"""Two-tone IIP3 command bench"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.intermod import two_tone  # noqa: E402
from measure.spectrum import resample_uniform  # noqa: E402
from tcfbench import codes_near, report  # noqa: E402
from thd import FS, T_SETTLE, tone_record  # noqa: E402

# Tones 40 kHz apart on a 20 kHz grid, so that 2f1-f2 (140 kHz) and 2f2-f1 (260 kHz) are bins too
F1 = 180e3
F2 = 220e3
RECORD = 50e-6
LEVELS_VPP = (0.02, 0.04)


def two_tone_at(code, vpp):
    """IIP3 result for two vpp tones (differential, V, each) at code"""
    name = f"iip3_c{code}_a{round(1e3 * vpp)}"

    # Two series sources a side
    peak = f"{1e3 * vpp / 4:g}m"
    sources = "\n".join([f"vsp1 sp sp1 dc 0 sin(0 {peak} {F1})", f"vsp2 sp1 vcm dc 0 sin(0 {peak} {F2})",
                         f"vsn1 sn sn1 dc 0 sin(0 -{peak} {F1})", f"vsn2 sn1 vcm dc 0 sin(0 -{peak} {F2})"])

    # Run, resample and fit
    t, v = tone_record(code, sources, T_SETTLE + RECORD, name, f"two tones at code {code}")
    v = resample_uniform(t, v, T_SETTLE, round(RECORD * FS), FS)
    return two_tone(v, FS, F1, F2, vpp / 2)


def main():
    # Print the setup
    print(f"f1_khz = {F1 / 1e3:g}")
    print(f"f2_khz = {F2 / 1e3:g}")
    print(f"record_us = {RECORD * 1e6:g}")
    print(f"settle_us = {T_SETTLE * 1e6:g}")
    print(f"points = {round(RECORD * FS)}")

    # Find the codes
    near, _ = codes_near()
    total = len(near) * len(LEVELS_VPP)
    step = 0
    for tag, n in zip(("1mhz", "2mhz"), near):
        print(f"code_{tag} = {n.code}")
        print(f"fc_{tag}_mhz = {n.fc_hz / 1e6:.4f}")

        # Each level in turn
        results = []
        for vpp in LEVELS_VPP:
            step += 1
            mvpp = round(1e3 * vpp)
            report(f"iip3: code {n.code}, {mvpp} mVpp a tone, {step} of {total}")
            r = two_tone_at(n.code, vpp)
            results.append(r)

            # Print IM3 and IIP3
            print(f"im3_{tag}_{mvpp}mvpp_dbc = {r.im3_dbc:.2f}")
            print(f"iip3_{tag}_{mvpp}mvpp_mv = {1e3 * r.iip3:.1f}")

        # Check the IM3 slope
        low, high = results[0], results[-1]
        rise = 20 * math.log10(max(high.im3_amp) / max(low.im3_amp))
        slope = rise / (20 * math.log10(LEVELS_VPP[-1] / LEVELS_VPP[0]))
        print(f"im3_slope_{tag} = {slope:.2f}")

        # IIP3 of the lower level
        print(f"iip3_{tag}_mv = {1e3 * low.iip3:.1f}")
        print(f"iip3_{tag}_dbv = {20 * math.log10(low.iip3 / math.sqrt(2)):.2f}")


if __name__ == "__main__":
    main()
