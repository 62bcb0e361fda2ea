"""Wall time of every run in a signoff output folder, from its files' times, and job-minutes a bench."""

import argparse
import sys
from pathlib import Path

# Files a run folder starts with, and files it ends with
STARTS = ("cells.spice", "run.sp", "command.log.cmd", "run.log.cmd")
ENDS = ("post.log", "run.log", "command.log")


def run_minutes(folder):
    """Minutes from the first start file to the last end file of one run folder, or None."""
    starts = [folder / name for name in STARTS if (folder / name).exists()]
    ends = [folder / name for name in ENDS if (folder / name).exists()]
    if not starts or not ends:
        return None
    return (max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)) / 60


def bench_times(spec):
    """{bench: [minutes of each run]} under an output folder's spec/ (faults under faults/ too)."""
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_minutes(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        found = [minutes for minutes in runs if minutes is not None]
        if len(found) != len(runs):
            raise SystemExit(f"bench_times: a run of {bench.name} has no start or end file")
        if found:
            times[bench.name] = found
    return times


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff output folder, such as build/signoff/coeta")
    args = parser.parse_args(argv)
    spec = args.folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: {spec} is missing")
    print(f"bench_times: reading {spec}")
    total = 0.0
    print("| Bench | Runs | Wall time a run | Job-minutes |")
    print("|---|---|---|---|")
    for bench, runs in bench_times(spec).items():
        total += sum(runs)
        print(f"| {bench} | {len(runs)} | {min(runs):.1f} to {max(runs):.1f} min | {sum(runs):.1f} |")
    print(f"| Total | | | {total:.0f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
