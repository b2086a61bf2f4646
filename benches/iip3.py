"""Two-tone IIP3 command bench"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.intermod import two_tone  # noqa: E402
from measure.spectrum import resample_uniform  # noqa: E402
from measure.spice_io import read_wrdata  # noqa: E402
from tcfbench import codes_near, deck, report, run, run_dir  # noqa: E402
from thd import FS, T_SETTLE  # noqa: E402

# Tones 40 kHz apart on a 20 kHz grid, so 2f1-f2 (140 kHz) and 2f2-f1 (260 kHz) are bins too
F1 = 180e3
F2 = 220e3
RECORD = 50e-6
LEVELS_VPP = (0.02, 0.04)

# Two sources in series a side, each side a quarter of a tone's differential peak-to-peak
TRAN = """
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd-0.2}}
iref vdd iref dc 1u
.param code={code}
vsp1 sp sp1 dc 0 sin(0 {peak} {f1})
vsp2 sp1 vcm dc 0 sin(0 {peak} {f2})
vsn1 sn sn1 dc 0 sin(0 -{peak} {f1})
vsn2 sn1 vcm dc 0 sin(0 -{peak} {f2})
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter
.control
set num_threads=1
set wr_singlescale
set numdgt=12
tran 5n {tstop} 0 20n
wrdata {name}.txt v(outp,outn)
.endc
"""


def two_tone_at(code, vpp):
    """IIP3 result for two vpp tones (differential, V, each) at code"""
    name = f"iip3_c{code}_a{round(1e3 * vpp)}"
    peak = f"{1e3 * vpp / 4:g}m"
    run(name, deck(f"two tones at code {code}", TRAN.format(
        code=code, peak=peak, f1=F1, f2=F2, tstop=T_SETTLE + RECORD, name=name)))
    d = read_wrdata(os.path.join(run_dir(), f"{name}.txt"), ["v(outp,outn)"], single_scale=True)
    v = resample_uniform(d.scale, d["v(outp,outn)"], T_SETTLE, round(RECORD * FS), FS)
    return two_tone(v, FS, F1, F2, vpp / 2)


def main():
    print(f"f1_khz = {F1 / 1e3:g}")
    print(f"f2_khz = {F2 / 1e3:g}")
    print(f"record_us = {RECORD * 1e6:g}")
    print(f"settle_us = {T_SETTLE * 1e6:g}")
    print(f"points = {round(RECORD * FS)}")

    near, _ = codes_near()
    total = len(near) * len(LEVELS_VPP)
    step = 0
    for tag, n in zip(("1mhz", "2mhz"), near):
        print(f"code_{tag} = {n.code}")
        print(f"fc_{tag}_mhz = {n.fc_hz / 1e6:.4f}")
        results = []
        for vpp in LEVELS_VPP:
            step += 1
            mvpp = round(1e3 * vpp)
            report(f"iip3: code {n.code}, {mvpp} mVpp a tone, {step} of {total}")
            r = two_tone_at(n.code, vpp)
            results.append(r)
            print(f"im3_{tag}_{mvpp}mvpp_dbc = {r.im3_dbc:.2f}")
            print(f"iip3_{tag}_{mvpp}mvpp_mv = {1e3 * r.iip3:.1f}")

        # Check that IM3 rises 3 dB a dB between the two levels
        low, high = results[0], results[-1]
        rise = 20 * math.log10(max(high.im3_amp) / max(low.im3_amp))
        slope = rise / (20 * math.log10(LEVELS_VPP[-1] / LEVELS_VPP[0]))
        print(f"im3_slope_{tag} = {slope:.2f}")

        # Report the IIP3 of the lower level, peak and rms of one tone
        print(f"iip3_{tag}_mv = {1e3 * low.iip3:.1f}")
        print(f"iip3_{tag}_dbv = {20 * math.log10(low.iip3 / math.sqrt(2)):.2f}")


if __name__ == "__main__":
    main()
