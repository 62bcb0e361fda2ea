"""Trim code of the integration-capacitor CDAC for a target output."""

import argparse

from measure.waveform import MeasureError, report, run

# Ci(code) = FIXED_UNITS + (CODES - 1 - code) unit cells; OUT is inversely proportional to Ci
FIXED_UNITS = 1766
CODES = 512
MID_CODE = 256
UNIT_CELL = "sky130_fd_pr__cap_mim_m3_1 w=2 l=2"


def capacitor_units(text, cell, top, bottom):
    """Unit cells of cell's netlist that sit between nets top and bottom, groups expanded."""
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, bodies[words[1]] = words[1], []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    if cell not in bodies:
        raise MeasureError(f"no subcircuit {cell} in the netlist")

    def cells(words):
        """Unit cells of one kit instance: m of them, with mult giving their mismatch."""
        settings = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            count, mult = int(settings.get("m", "1")), int(settings.get("mult", "1"))
        except ValueError:
            raise MeasureError(f"unit cell {words[0]} has m or mult that is not a whole number") from None
        if count < 1 or mult != count:
            raise MeasureError(f"unit cell {words[0]} has m={count} but mult={mult}")
        return count

    def units(group, seen=()):
        if group in seen or group not in bodies:
            raise MeasureError(f"capacitor group {group} is undefined or recursive")
        count = 0
        for words in bodies[group]:
            if words[3:6] == UNIT_CELL.split():
                count += cells(words)
            elif len(words) == 4 and words[0].lower().startswith("x") and words[3] in bodies:
                count += units(words[3], seen + (group,))
        return count

    total = 0
    for words in bodies[cell]:
        if words[0].lower().startswith("x") and [net.upper() for net in words[1:3]] == [top.upper(), bottom.upper()]:
            if words[3:6] == UNIT_CELL.split():
                total += cells(words)
            elif len(words) == 4:
                total += units(words[3])
    if total == 0:
        raise MeasureError(f"{cell} has no unit cells between {top} and {bottom}")
    return total


def integration_units(code):
    """Ci at a code, in unit cells."""
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} is outside 0 to {CODES - 1}")
    return FIXED_UNITS + (CODES - 1 - code)


def trim_code(out_measured, target, code=MID_CODE):
    """The code that brings out_measured, taken at code, nearest to target; clamped to the range."""
    if not out_measured > 0 or not target > 0:
        raise MeasureError(f"output {out_measured} and target {target} must both be positive")
    wanted = integration_units(code) * out_measured / target
    ideal = CODES - 1 - (wanted - FIXED_UNITS)
    best = min(range(CODES), key=lambda c: abs(integration_units(code) * out_measured / integration_units(c) - target))
    return best, ideal


def predicted_output(out_measured, code_measured, code):
    """Output at code, from one taken at code_measured, by the ratio of Ci."""
    return out_measured * integration_units(code_measured) / integration_units(code)


def frozen_output(out_rotating, code, cs_units, state0, mean, samples=16):
    """Output with the rotation frozen in state 0, from one taken with it running.

    Each of the samples puts Cs times the core voltage on Ci, so freezing the rotation moves the
    output by samples * Cs / Ci(code) times state 0's core voltage less the mean of the states.
    """
    if cs_units <= 0 or samples <= 0:
        raise MeasureError(f"Cs of {cs_units} units and {samples} samples must both be positive")
    return out_rotating + samples * cs_units / integration_units(code) * (state0 - mean)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=float, help="output (V) measured at --code")
    parser.add_argument("--code", type=int, default=MID_CODE)
    parser.add_argument("--target", type=float, default=0.600)
    args = parser.parse_args(argv)
    code, ideal = trim_code(args.out, args.target, args.code)
    report({"trim_code": code, "trim_code_ideal": ideal,
            "predicted_v": predicted_output(args.out, args.code, code)})


if __name__ == "__main__":
    run(main)
