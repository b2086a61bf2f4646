"""thd: command bench. THD of a 100 mVpp differential 200 kHz tone at the codes nearest 1.0 and
2.0 MHz (searched here at this corner), coherent FFT over 8 cycles after 60 us of settling.

Prints `name = number`: thd_dbc (the worse code), thd_1mhz_dbc and thd_2mhz_dbc, hd2/hd3 of each,
the codes used and their cutoffs. Exits non-zero if a simulation or a measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.spectrum import resample_uniform, thd_dbc  # noqa: E402
from measure.spice_io import read_wrdata  # noqa: E402
from tcfbench import codes_near, deck, run, run_dir  # noqa: E402

F0 = 200e3
FS = 128 * F0       # 128 points a cycle
T_SETTLE = 60e-6    # twelve cycles: the filter's transient and the CM loops have settled
CYCLES = 8

TRAN = """
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd-0.2}}
iref vdd iref dc 1u
.param code={code}
* 100 mVpp differential: 25 mV peak on each side's source
vsp sp vcm dc 0 sin(0 25m {f0})
vsn sn vcm dc 0 sin(0 -25m {f0})
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter
.control
set num_threads=1
set wr_singlescale
set numdgt=12
tran 5n {tstop} 0 20n
wrdata thd_c{code}.txt v(outp,outn)
.endc
"""


def thd_at(code):
    tstop = T_SETTLE + CYCLES / F0
    run(f"thd_c{code}", deck(f"thd at code {code}", TRAN.format(code=code, f0=F0, tstop=tstop)))
    d = read_wrdata(os.path.join(run_dir(), f"thd_c{code}.txt"), ["v(outp,outn)"],
                    single_scale=True)
    v = resample_uniform(d.scale, d["v(outp,outn)"], T_SETTLE, int(CYCLES * FS / F0), FS)
    return thd_dbc(v, FS, F0, nharm=9)


def main():
    near, _ = codes_near()
    worst = None
    for tag, n in zip(("1mhz", "2mhz"), near):
        r = thd_at(n.code)
        print(f"code_{tag} = {n.code}")
        print(f"fc_{tag}_mhz = {n.fc_hz / 1e6:.4f}")
        print(f"thd_{tag}_dbc = {r.thd_dbc:.2f}")
        print(f"hd2_{tag}_dbc = {r.harmonics_dbc[2]:.2f}")
        print(f"hd3_{tag}_dbc = {r.harmonics_dbc[3]:.2f}")
        print(f"vout_{tag}_mvpp = {2e3 * r.fund_amp:.2f}")
        worst = r.thd_dbc if worst is None else max(worst, r.thd_dbc)
    print(f"thd_dbc = {worst:.2f}")


if __name__ == "__main__":
    main()
