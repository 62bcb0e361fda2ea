"""Line regulation from one run with the supply stepped from 1.62 V to 1.98 V."""


import numpy as np

from measure.latchcheck import bench_arguments, check_conversions
from measure.waveform import MeasureError, crossings, report, run, time_average

NAMES = ["out", "ready", "supply"]

# Windows, in periods: each averages OUT over the three periods after a hold
LOW_WINDOW = (37.2, 40.2)
HIGH_WINDOW = (73.2, 76.2)

# Supply levels of the two windows
LOW_SUPPLY = 1.62
HIGH_SUPPLY = 1.98


def line_figures(time, signal, latch, period, code=256):
    """reg_mv_per_v and the levels, after checking that the stimulus landed.

    The high result must come from a conversion that started after the supply reached
    1.98 V (its LAT closed after the ramp) and whose hold closed before the window, the
    low result from a hold before its window, READY must stay high over both windows, and
    every conversion must hold the code.
    """
    low = [edge * period for edge in LOW_WINDOW]
    high = [edge * period for edge in HIGH_WINDOW]
    records = check_conversions(time, latch)
    if any(record["code"] != code for record in records):
        raise MeasureError(f"the holds released codes {[record['code'] for record in records]}, not {code}")

    # Supply levels and the end of the step
    vdd_low = time_average(time, signal["supply"], *low)
    vdd_high = time_average(time, signal["supply"], *high)
    for level, target in ((vdd_low, LOW_SUPPLY), (vdd_high, HIGH_SUPPLY)):
        if abs(level - target) > 0.01 * target:
            raise MeasureError(f"the supply is {level:.4f} V in a window that needs {target} V")
    reached = crossings(time, signal["supply"], 0.995 * HIGH_SUPPLY, rising=True)
    if reached.size == 0:
        raise MeasureError("the supply never reaches 1.98 V")

    # A conversion wholly at 1.98 V before the high window, and a hold before the low one
    if not any(record["lat_close"] > reached[0] and record["hold"] < high[0] for record in records):
        raise MeasureError("no conversion started at 1.98 V and closed its hold before the high window")
    if not any(record["hold"] < low[0] for record in records):
        raise MeasureError("no hold closes before the low window")

    # READY over both windows
    keep = (time >= low[0]) & (time <= high[1])
    if np.any(signal["ready"][keep] < 0.5 * signal["supply"][keep]):
        raise MeasureError("READY falls between the two windows")

    vout_low = time_average(time, signal["out"], *low)
    vout_high = time_average(time, signal["out"], *high)
    return {"reg_mv_per_v": abs(vout_high - vout_low) / (vdd_high - vdd_low) * 1e3, "vout_low_v": vout_low,
            "vout_high_v": vout_high, "vdd_low_v": vdd_low, "vdd_high_v": vdd_high, "conversions": len(records)}


def main(argv):
    args, time, signal, latch = bench_arguments(__doc__, NAMES, argv)
    report(line_figures(time, signal, latch, args.period))


if __name__ == "__main__":
    run(main)
