"""Box-method temperature coefficient of the mean of the static rotation states."""

import argparse

import numpy as np

from measure.waveform import MeasureError, load_table, report, run, split_sweeps


def read_states(path):
    """Split a wrdata file of (temp, vcore, temp, supply current) into one block a state."""
    data = load_table(path, ["vcore", "supply current"])
    blocks = split_sweeps(data)
    grid = blocks[0][:, 0]
    for index, block in enumerate(blocks):
        if len(block) != len(grid) or not np.allclose(block[:, 0], grid):
            raise MeasureError(f"state {index} of {path} has another temperature grid")
        if np.any(np.diff(block[:, 0]) <= 0):
            raise MeasureError(f"state {index} of {path} has a temperature that does not rise")
    temps = grid.copy()
    vcore = np.array([block[:, 1] for block in blocks])
    current = np.abs(np.array([block[:, 3] for block in blocks]))
    return temps, vcore, current


def box_tc_ppm(temps, curve):
    """(max - min) / (mean * temperature span), in ppm/C."""
    span = temps[-1] - temps[0]
    mean = float(np.mean(curve))
    if span <= 0 or mean == 0:
        raise MeasureError("the curve has no temperature span or a zero mean")
    return float((np.max(curve) - np.min(curve)) / (abs(mean) * span) * 1e6)


def tc_figures(temps, vcore, current, states=16, units=16, low=0.0, high=70.0, min_unit_current=20e-9):
    """tc_ppm of the mean curve, after the range, state count and core current are checked."""
    if vcore.shape[0] != states:
        raise MeasureError(f"found {vcore.shape[0]} states, expected {states}")
    if temps[0] > low or temps[-1] < high:
        raise MeasureError(f"the sweep runs from {temps[0]:g} C to {temps[-1]:g} C, not over {low:g} C to {high:g} C")
    unit = current / units
    if np.min(unit) < min_unit_current:
        state, point = np.unravel_index(np.argmin(unit), unit.shape)
        raise MeasureError(f"the core sits at {unit[state, point] * 1e9:.3g} nA a unit in state {state} "
                           f"at {temps[point]:g} C, below {min_unit_current * 1e9:.3g} nA; no tc figure")

    keep = (temps >= low) & (temps <= high)
    temps, vcore = temps[keep], vcore[:, keep]
    mean_curve = vcore.mean(axis=0)
    each = [box_tc_ppm(temps, curve) for curve in vcore]
    return {
        "tc_ppm": box_tc_ppm(temps, mean_curve),
        "tc_state_worst_ppm": max(each),
        "vcore_mean_v": float(mean_curve.mean()),
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of v(VCORE) and i(vdd), one temperature sweep a state")
    parser.add_argument("--states", type=int, default=16)
    parser.add_argument("--units", type=int, default=16, help="units that share the supply current")
    parser.add_argument("--min-unit-current", type=float, default=20e-9,
                        help="a fifth of the nominal unit current, in A")
    args = parser.parse_args(argv)
    print(f"reading {args.data}")
    temps, vcore, current = read_states(args.data)
    print(f"{vcore.shape[0]} states, {len(temps)} temperatures from {temps[0]:g} C to {temps[-1]:g} C")
    report(tc_figures(temps, vcore, current, args.states, args.units, min_unit_current=args.min_unit_current))


if __name__ == "__main__":
    run(main)
