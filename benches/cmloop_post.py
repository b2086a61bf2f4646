"""CM loop margins"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.loop import cut_gain, phase_margin, read_tian  # noqa: E402
from tcfbench import report  # noqa: E402

# The CMFB gain is cut by this much in every loop, to show that node x's conditionally stable loop
# keeps its stability with a weak CMFB (design review DR-2, "Design centre as built").
CUT_DB = 20.0


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    worst = None
    worst_cut = None
    reductions = []
    for code in (0, 63):
        # Read each loop's margin
        for node, vs in (("1", "vp1"), ("x", "vpx"), ("3", "vp3")):
            report(f"cmloop: code {code}, node {node}")
            stem = os.path.join(run_dir, f"cm_c{code}_n{node}")
            freq, t = read_tian(stem + "_v.txt", stem + "_i.txt", f"vcn{node}", vs,
                                single_scale=True)
            m = phase_margin(freq, t)

            # Print the margin
            tag = f"c{code}_n{node}"
            print(f"pm_{tag} = {m.pm_deg:.2f}")
            print(f"t0_db_{tag} = {m.dc_gain_db:.2f}")

            # A sign of -1 means that the node's CM path through the gyrator is above unity with its
            # own CMFB open, so the loop is conditionally stable (DR-2).
            print(f"sign_{tag} = {m.dc_sign}")
            if m.gm_reduction_db is not None:
                print(f"gmr_db_{tag} = {m.gm_reduction_db:.2f}")
                reductions.append(m.gm_reduction_db)
            if m.fu_hz is not None:
                print(f"fu_mhz_{tag} = {m.fu_hz / 1e6:.4f}")
            if m.flags:
                print(f"# {tag}: {' '.join(m.flags)}")
            worst = m.pm_deg if worst is None else min(worst, m.pm_deg)

            # Margin with the gain cut
            cut = phase_margin(freq, cut_gain(t, CUT_DB))
            print(f"pm_cut20_{tag} = {cut.pm_deg:.2f}")
            if cut.fu_hz is not None:
                print(f"fu_cut20_mhz_{tag} = {cut.fu_hz / 1e6:.4f}")
            worst_cut = cut.pm_deg if worst_cut is None else min(worst_cut, cut.pm_deg)

    # Print the worst cases
    if reductions:
        print(f"gm_reduction_db = {min(reductions):.2f}")
    print(f"pm_cut20_deg = {worst_cut:.2f}")
    print(f"pm_deg = {worst:.2f}")


if __name__ == "__main__":
    main()
