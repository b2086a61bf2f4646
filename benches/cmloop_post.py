"""CM loop margins"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.loop import phase_margin, read_tian  # noqa: E402
from tcfbench import report  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    worst = None
    reductions = []
    for code in (0, 63):
        for node, vs in (("1", "vp1"), ("x", "vpx"), ("3", "vp3")):
            report(f"cmloop: code {code}, node {node}")
            stem = os.path.join(run_dir, f"cm_c{code}_n{node}")
            freq, t = read_tian(stem + "_v.txt", stem + "_i.txt", f"vcn{node}", vs,
                                single_scale=True)
            m = phase_margin(freq, t)
            tag = f"c{code}_n{node}"
            print(f"pm_{tag} = {m.pm_deg:.2f}")
            print(f"t0_db_{tag} = {m.dc_gain_db:.2f}")

            # A sign of -1 means the node's CM path through the gyrator is above unity with its
            # own CMFB open, so the loop is conditionally stable (DR-2)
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
