"""Every figure that the runs of a signoff output folder printed, as a table of bench, figure and run."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")


def run_figures(folder):
    """{figure: value} from the logs of one run folder; the last value printed under a name wins."""
    figures = {}
    for name in LOGS:
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                found = FIGURE.match(line.strip())
                if found:
                    figures[found[1]] = found[2]
    return figures


def collect(spec):
    """{(bench, figure): {run: value}} over every run folder under spec/."""
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run_folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            for figure, value in run_figures(run_folder).items():
                table.setdefault((bench.name, figure), {})[run_folder.name] = value
    return table


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff output folder, such as build/signoff/coeta")
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args(argv)
    spec = args.folder / "spec"
    if not spec.is_dir():
        sys.exit(f"figures: {spec} is missing")
    print(f"figures: reading {spec}", file=sys.stderr)
    table = collect(spec)
    runs = sorted({run for values in table.values() for run in values})
    print("| Bench | Figure | " + " | ".join(runs) + " |")
    print("|---|---|" + "---|" * len(runs))
    for (bench, figure), values in sorted(table.items()):
        if args.bench and bench not in args.bench:
            continue
        print(f"| {bench} | {figure} | " + " | ".join(values.get(run, "") for run in runs) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
