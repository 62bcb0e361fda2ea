"""OUT's change caused by a trim code change alone, against the same run some conversions earlier."""

import argparse

import numpy as np

from measure.waveform import MeasureError, read_wrdata, report, run

GRID = 20e-9


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of value over start to stop, on a fine grid."""
    grid = np.arange(start, stop, GRID)
    sampled = np.interp(grid, time, value)
    return float(sampled.max() - sampled.min())


def code_change(time, out, ready, vdd, change, result, shift):
    """Ripple without a change, peak-to-peak with it, and the change alone (all in V).

    The window with the change runs from the change to the hold that brings the new code's
    result. The quiet window is the same span shift earlier, a whole number of conversions
    and no shorter than the window, so that the two do not overlap. The change alone is the
    peak-to-peak of OUT minus OUT shift earlier, which removes the ripple that repeats with
    every conversion.
    """
    if not result > change:
        raise MeasureError(f"the window from {change} s to {result} s is empty")
    if shift < result - change:
        raise MeasureError("the quiet window overlaps the window with the change")
    quiet = change - shift
    if quiet < time[0] or result > time[-1]:
        raise MeasureError(f"the run covers {time[0]} s to {time[-1]} s, not {quiet} s to {result} s")

    # Check READY over both windows
    grid = np.arange(quiet, result, GRID)
    if np.interp(grid, time, ready).min() < vdd / 2:
        raise MeasureError("READY is low inside the windows")

    # Compare each time with one conversion earlier
    late = np.arange(change, result, GRID)
    difference = np.interp(late, time, out) - np.interp(late - shift, time, out)
    return (peak_to_peak(time, out, quiet, quiet + (result - change)), peak_to_peak(time, out, change, result),
            float(difference.max() - difference.min()))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", help="wrdata file of v(out) and v(ready)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, default=30.5176e-6)
    parser.add_argument("--change", type=float, required=True, help="code change, in periods")
    parser.add_argument("--result", type=float, required=True, help="hold of the new code's result, in periods")
    parser.add_argument("--shift", type=float, default=36, help="distance to the quiet window, in periods")
    args = parser.parse_args(argv)
    time, vectors = read_wrdata(args.path, ["out", "ready"])
    print(f"comparing OUT from period {args.change} to {args.result} with {args.shift} periods earlier", flush=True)
    ripple, glitch, alone = code_change(time, vectors["out"], vectors["ready"], args.vdd, args.change * args.period,
                                        args.result * args.period, args.shift * args.period)
    report({"ripple_mv": ripple * 1e3, "glitch_mv": glitch * 1e3, "trim_change_mv": alone * 1e3})


if __name__ == "__main__":
    run(main)
