"""Crossing runs outside the locked corners"""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "towchannelfilter.toml"

# Supply, temperature and process crossings
CROSSINGS = [
    ("ss_057_0c_caphi", "ss", 0.57, 0, "high"),
    ("ff_063_70c_caplo", "ff", 0.63, 70, "low"),
    ("ff_057_70c", "ff", 0.57, 70, None),
    ("ss_063_0c", "ss", 0.63, 0, None),
    ("ss_057_70c", "ss", 0.57, 70, None),
    ("ff_063_0c", "ff", 0.63, 0, None),
    ("sf_057_0c_caphi", "sf", 0.57, 0, "high"),
    ("fs_057_0c_caphi", "fs", 0.57, 0, "high"),
    ("fs_063_70c_caplo", "fs", 0.63, 70, "low"),
]

# Reference current off nominal, at typical and at the corners that set each end of the code range
IREF_RUNS = [
    ("ff_063_70c_caplo_iref12", "ff", 0.63, 70, "low", 1.2e-6),
    ("tt_iref12", "tt", 0.60, 27, None, 1.2e-6),
    ("ss_057_0c_caphi_iref08", "ss", 0.57, 0, "high", 0.8e-6),
    ("tt_iref08", "tt", 0.60, 27, None, 0.8e-6),
    ("sf_057_0c_caphi_iref12", "sf", 0.57, 0, "high", 1.2e-6),
    ("fs_063_70c_caplo_iref105", "fs", 0.63, 70, "low", 1.05e-6),
    ("fs_063_70c_caplo_iref11", "fs", 0.63, 70, "low", 1.1e-6),
    ("fs_063_70c_caplo_iref115", "fs", 0.63, 70, "low", 1.15e-6),
    ("sf_057_0c_caphi_iref095", "sf", 0.57, 0, "high", 0.95e-6),
    ("sf_057_0c_caphi_iref09", "sf", 0.57, 0, "high", 0.9e-6),
    ("sf_057_0c_caphi_iref085", "sf", 0.57, 0, "high", 0.85e-6),
]

BENCHES = ["cutoff", "function", "cmloop", "dac", "gyrator"]


def corner_block(name, process, vdd, temp, passives, iref=None):
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
             f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"']
    if iref is not None:
        lines.append(f"params = {{iref = {iref:g}}}")
    return "\n".join(lines) + "\n"


def write_config(folder, corners):
    """Copy the committed configuration and add the scratch corners to the copy"""
    text = CONFIG.read_text()
    text += "".join(corner_block(*c) for c in corners)
    path = folder / "crossings.toml"
    path.write_text(text)
    return path


def run_corner(config, folder, name, benches, at):
    out = folder / name
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", name,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    command += [word for value in at for word in ("--at", value)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return name, result.returncode, result.stdout


def main():
    # Parse the arguments
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--iref", action="store_true", help="run the iref corners (cutoff only)")
    parser.add_argument("--only", nargs="*", help="corner names to run")
    parser.add_argument("--benches", nargs="*", help="benches to run (default: every block's shortest)")
    parser.add_argument("--at", nargs="*", default=[], help="parameter values, as signoff sim --at takes them")
    args = parser.parse_args()

    # Pick the corners and benches
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    corners = IREF_RUNS if args.iref else CROSSINGS
    if args.only:
        corners = [c for c in corners if c[0] in args.only]
        if not corners:
            sys.exit(f"crossings: no corner named {args.only}")
    benches = args.benches or (["cutoff"] if args.iref else BENCHES)
    config = write_config(folder, corners)

    # Run one folder a corner
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run_corner, config, folder, c[0], benches, args.at) for c in corners]
        for done, job in enumerate(concurrent.futures.as_completed(jobs), 1):
            name, code, stdout = job.result()
            print(f"crossings: {name} done ({done} of {len(corners)}), exit {code}", file=sys.stderr)

            # Pass on the figures
            lines = stdout.splitlines()
            print("\n".join(line for line in lines if re.match(r"^(\w+ \S+( code=\S+)?|row .*?): ", line)))

            # Note benches that printed nothing
            missing = [b for b in benches if not any(line.startswith(f"{b} {name}") for line in lines)]
            if missing:
                print(f"{name}: no figures from {' '.join(missing)} (exit {code}, see {name}.log)")
                failed.append(name)

    # Report unfinished runs
    if failed:
        sys.exit(f"crossings: corners with a bench that printed nothing: {' '.join(failed)}")


if __name__ == "__main__":
    main()
