"""Write the refgen netlist that the macro benches simulate, from the flat extraction."""

import argparse
import re
import sys

DEVICE = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
# Capacitors under this are left out
THRESHOLD = 0.1e-15


def farads(text):
    """A capacitor value in farads, from a number with an optional SPICE scale letter."""
    found = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)[fF]?", text)
    if not found or found[2].lower() not in SCALE:
        raise ValueError(f"capacitor value {text} is not a number")
    return float(found[1]) * SCALE[found[2].lower()]


def thin(text, threshold=THRESHOLD):
    """The extraction's lines without capacitors under threshold or shorted dummy MOS devices.

    A MOS whose four terminals share one net carries no current and no charge, so dropping it
    changes no node. Returns the lines, the capacitors kept and dropped (count, farads), and the
    number of dummies dropped.
    """
    lines = re.sub(r"\n\+\s*", " ", text).splitlines()
    if sum(1 for line in lines if line.lower().startswith(".subckt")) != 1:
        raise ValueError("expected one flat subcircuit")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ValueError("the subcircuit has no .ends")
    out, kept, dropped, dummies, devices = [], [0, 0.0], [0, 0.0], 0, 0
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "cC" and len(fields) >= 4:
            value = farads(fields[3])
            tally = dropped if value < threshold else kept
            tally[0] += 1
            tally[1] += value
            if value < threshold:
                continue
        elif fields[0][0] in "xX" and DEVICE.search(line):
            devices += 1
            if len(set(fields[1:5])) == 1:
                dummies += 1
                continue
        out.append(line)
    if devices == 0:
        raise ValueError("the extraction holds no MOS device")
    return out, tuple(kept), tuple(dropped), dummies


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="flat netlist with the schematic's net names (signoff extract)")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    with open(args.extraction) as source:
        text = source.read()
    try:
        lines, kept, dropped, dummies = thin(text)
    except ValueError as problem:
        print(f"pex_netlist: {args.extraction}: {problem}", file=sys.stderr)
        return 1
    header = [f"* Written by scripts/pex_netlist.py from {args.extraction}",
              f"* Capacitors under {THRESHOLD * 1e15:g} fF ({dropped[0]}, {dropped[1] * 1e15:.1f} fF) and "
              f"{dummies} shorted dummy devices are left out; {kept[0]} capacitors ({kept[1] * 1e15:.0f} fF) stay."]
    with open(args.output, "w") as target:
        target.write("\n".join(header + lines) + "\n")
    print(f"pex_netlist: {args.output}: {kept[0]} capacitors kept, {dropped[0]} under {THRESHOLD * 1e15:g} fF "
          f"({dropped[1] * 1e15:.1f} fF) and {dummies} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
