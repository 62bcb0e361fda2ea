"""Coeta reference comparison"""

import argparse
import csv
import sys


def read_values(path):
    """Rows of a values.csv as {(row, where): (value, unit)}; a garbled line stops the run."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unparsed value {line['value']!r} for {line['row']} at {line['where']}")
            values[(line["row"], line["where"])] = (value, line["unit"])
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def compare(ci, reference):
    """Differences, reference minus CI settings, for every row and corner in both; one missing fails."""
    missing = sorted(set(ci) ^ set(reference))
    if missing:
        raise ValueError("figures in one run only: " + ", ".join(f"{row} at {where}" for row, where in missing))
    rows = []
    for key in sorted(ci):
        value_ci, unit = ci[key]
        value_ref, _ = reference[key]
        rows.append((key[0], key[1], value_ci, value_ref, value_ref - value_ci, unit))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ci")
    parser.add_argument("reference")
    args = parser.parse_args()

    print(f"compare_reference: reading {args.ci} and {args.reference}")
    try:
        rows = compare(read_values(args.ci), read_values(args.reference))
    except (OSError, ValueError) as error:
        print(f"compare_reference: {error}")
        return 1

    print("| Row | Corner | CI settings | reltol=1e-4 | Difference | Unit |")
    print("|---|---|---|---|---|---|")
    for row, where, value_ci, value_ref, difference, unit in rows:
        print(f"| {row} | {where} | {value_ci:.6g} | {value_ref:.6g} | {difference:+.3g} | {unit} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
