"""Coeta sequencer flow figures"""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

CORNERS = ("slow", "fast")
TYPICAL_VDD = 1.8
FF_VDD = 1.95

# Cells with no transistors, so they have no Liberty view and no leakage
NO_DEVICE_CELLS = re.compile(r"^sky130_fd_sc_hd__(fill_\d+|tapvpwrvgnd_1)$")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def sections(text):
    """Split the report session's log at its '== ' markers."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise ReportError("the report session did not reach its end marker")
    return found


def worst_slack(lines, section):
    """Worst slack over the path groups of one slack_only table (ns)."""
    slacks = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("Group") or set(stripped) == {"-"}:
            continue
        match = re.fullmatch(r"(\S+)\s+(" + NUMBER + r")", stripped)
        if not match:
            raise ReportError(f"unread line in '{section}': {stripped}")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise ReportError(f"no path group in '{section}'")
    return min(slacks)


def slacks(found):
    """Worst setup and hold slack over both corners, and each corner's."""
    result = {}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            section = f"slack {kind} {corner}"
            if section not in found:
                raise ReportError(f"no section '{section}'")
            result[(kind, corner)] = worst_slack(found[section], section)
    return result


def antenna_nets(lines):
    """Nets that break the antenna rule, from check_antennas."""
    counts = [int(m.group(1)) for line in lines
              for m in [re.search(r"Found (\d+) net violations", line)] if m]
    if len(counts) != 1:
        raise ReportError("check_antennas printed no single net count")
    return counts[0]


def power(lines):
    """Internal, switching, leakage and total power (W) from report_power."""
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            try:
                return tuple(float(value) for value in fields[1:5])
            except ValueError as error:
                raise ReportError(f"unread power line: {line.strip()}") from error
    raise ReportError("report_power printed no Total line")


def drc_count(text):
    """Routing DRC violations in the detailed router's report."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def liberty_leakage(text):
    """Each cell's leakage (nW) from a Liberty file."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?1nW"?\s*;', text)
    if not unit:
        raise ReportError("the Liberty file does not give leakage in 1nW")
    leakage = {}
    cell = None
    for line in text.splitlines():
        start = re.match(r'\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', line)
        if start:
            cell = start.group(1)
            continue
        value = re.match(r"\s*cell_leakage_power\s*:\s*(" + NUMBER + r")\s*;", line)
        if value and cell is not None and cell not in leakage:
            leakage[cell] = float(value.group(1))
    if not leakage:
        raise ReportError("no cell_leakage_power in the Liberty file")
    return leakage


def def_cells(text):
    """Cell masters placed in a DEF's COMPONENTS."""
    block = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text,
                      re.MULTILINE | re.DOTALL)
    if not block:
        raise ReportError("the DEF has no COMPONENTS section")
    cells = Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", block.group(2), re.MULTILINE))
    if sum(cells.values()) != int(block.group(1)):
        raise ReportError(f"the DEF lists {block.group(1)} components, "
                          f"{sum(cells.values())} were read")
    return cells


def leakage_sum(cells, leakage):
    """Leakage (nW) summed over the placed cells."""
    total = 0.0
    for master, count in cells.items():
        if master in leakage:
            total += count * leakage[master]
        elif not NO_DEVICE_CELLS.match(master):
            raise ReportError(f"no leakage for {master} in the Liberty file")
    return total


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"the flow's metrics have no {key}")
    return float(metrics[key])


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {what}: {path}")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--session", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--metrics", required=True)
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--ff-lib", required=True)
    args = parser.parse_args(argv)

    try:
        found = sections(read(args.session, "report session log"))
        drc = drc_count(read(args.drc, "routing DRC report"))
        antennas = antenna_nets(found.get("antenna", []))
        slack = slacks(found)
        if "power typical" not in found:
            raise ReportError("no section 'power typical'")
        internal, switching, leak_typical, total = power(found["power typical"])
        metrics = json.loads(read(args.metrics, "metrics file"))
        cells = def_cells(read(args.def_file, "routed DEF"))
        ff_lib = Path(args.ff_lib)
        leak_ff = leakage_sum(cells, liberty_leakage(read(ff_lib, "ff Liberty file")))
        cell_count = metric(metrics, "finish__design__instance__count__stdcell")
        cell_area = metric(metrics, "finish__design__instance__area__stdcell")
        die_area = metric(metrics, "finish__design__die__area")
    except (ReportError, json.JSONDecodeError) as error:
        print(f"flow_report: {error}")
        return 2

    # Violations
    print(f"flow_report: routing DRC violations {drc} (5_route_drc.rpt), "
          f"antenna nets {antennas} (check_antennas on 6_final.odb)")
    print(f"violations = {drc + antennas}")

    # Slack
    for kind in ("setup", "hold"):
        per_corner = ", ".join(f"{corner} {slack[(kind, corner)]:.4f} ns" for corner in CORNERS)
        print(f"flow_report: worst {kind} slack with the 5% derate: {per_corner}")
    print(f"setup_slack_ns = {min(slack[('setup', c)] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[('hold', c)] for c in CORNERS):.4f}")

    # Size
    print(f"flow_report: {cell_count:.0f} standard cells (taps included, fill excluded), "
          f"{cell_area:.1f} um2 of cells on a die of {die_area:.1f} um2")
    print(f"cells = {cell_count:.0f}")
    print(f"area_um2 = {cell_area:.1f}")

    # Current and leakage
    print("flow_report: current from report_power on the routed design at "
          "sky130_fd_sc_hd__tt_025C_1v80 (1.80 V, 25 C), 32.768 kHz clock, "
          "0.1 transitions a clock period on every input, propagated through the logic by OpenSTA")
    print(f"flow_report: internal {internal * 1e9:.1f} nW, switching {switching * 1e9:.1f} nW, "
          f"leakage {leak_typical * 1e9:.1f} nW")
    print(f"current_ua = {total / TYPICAL_VDD * 1e6:.4f}")
    print(f"flow_report: leakage summed over {sum(cells.values())} placed cells of 6_final.def "
          f"from each cell_leakage_power of {ff_lib.name} (1.95 V, 100 C), "
          "an upper bound for 70 C")
    print(f"leakage_ff_ua = {leak_ff / FF_VDD * 1e-3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
