"""Post-processing of benches/cmloop.spice: each node's CM loop gain by Tian's probe, its margins.

Reads the twelve wrdata files that the deck wrote in $SIGNOFF_DIR (codes 0 and 63, nodes 1, x, 3,
a voltage and a current run each) and prints, as `name = number` lines:
  pm_deg            the worst phase margin over the six loops (the locked row's figure)
  pm_cC_nK          each loop's phase margin, fu_mhz_cC_nK its unity-gain frequency
  t0_db_cC_nK       each loop's DC loop gain (dB), sign_cC_nK its sign (+1 negative feedback)
  gmr_db_cC_nK      each conditionally stable loop's gain reduction margin, gm_reduction_db the least
A loop whose DC gain is negative (sign -1) is one whose node, with its own CMFB open, has a
positive CM loop through the gyrator above unity (DR-2); its phase starts at -180 degrees and the
margin printed is 180 + phase at the crossover, measured from there (measure/loop.py).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.loop import phase_margin, read_tian  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    worst = None
    reductions = []
    for code in (0, 63):
        for node, vs in (("1", "vp1"), ("x", "vpx"), ("3", "vp3")):
            stem = os.path.join(run_dir, f"cm_c{code}_n{node}")
            freq, t = read_tian(stem + "_v.txt", stem + "_i.txt", f"vcn{node}", vs,
                                single_scale=True)
            m = phase_margin(freq, t)
            tag = f"c{code}_n{node}"
            print(f"pm_{tag} = {m.pm_deg:.2f}")
            print(f"t0_db_{tag} = {m.dc_gain_db:.2f}")
            print(f"sign_{tag} = {m.dc_sign}")
            if m.gm_reduction_db is not None:
                print(f"gmr_db_{tag} = {m.gm_reduction_db:.2f}")
                reductions.append(m.gm_reduction_db)
            if m.fu_hz is not None:
                print(f"fu_mhz_{tag} = {m.fu_hz / 1e6:.4f}")
            if m.flags:
                print(f"# {tag}: {' '.join(m.flags)}")
            worst = m.pm_deg if worst is None else min(worst, m.pm_deg)
    if reductions:
        print(f"gm_reduction_db = {min(reductions):.2f}")
    print(f"pm_deg = {worst:.2f}")


if __name__ == "__main__":
    main()
