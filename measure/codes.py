"""Trim range, step, major carry and code change from one run at codes 0, 511, 256 and 255."""


import numpy as np

from measure.latchcheck import bench_arguments, check_conversions
from measure.trimchange import code_change
from measure.waveform import MeasureError, report, run, time_average

NAMES = ["out", "ready", "sum", "supply"]

# Code of each hold in order, and the holds whose results are read
HOLD_CODES = [0, 0, 0, 0, 511, 511, 256, 256, 255]
READS = {0: 2, 511: 5, 256: 7, 255: 8}

# Holds of the first results after the moves from 0 to 511 and from 511 to 256
FIRST_511 = 4
FIRST_256 = 6

# Periods: first conversion start, conversion length, read window after each result
FIRST_START = 19
CONVERSION = 18
READ_WINDOW = (0.2, 1.0)

# Code change to 511 and its quiet window
CHANGE = 81.3
RESULT = 108.5
SHIFT = 36

# Largest distance of OUT(511) from the level that codes 0 and 256 predict
PREDICTION = 0.01

TARGET_MV = 600
CODES = 511


def result_window(hold, period):
    """Read window of the result of the numbered hold (0 is the first conversion's)."""
    start = FIRST_START + CONVERSION * (hold + 1)
    return (start + READ_WINDOW[0]) * period, (start + READ_WINDOW[1]) * period


def codes_figures(time, signal, latch, period):
    """Figures of the run, after checking the codes that reached the CDAC and the stimulus."""
    records = check_conversions(time, latch)
    released = [record["code"] for record in records]
    if released != HOLD_CODES:
        raise MeasureError(f"the holds released codes {released}, but the stimulus asks for {HOLD_CODES}")
    supply = signal["supply"]

    # READY high from the first result to the end
    keep = time >= (FIRST_START + CONVERSION + 1) * period
    if np.any(signal["ready"][keep] < 0.5 * supply[keep]):
        raise MeasureError("READY falls after the first result")

    out = {code: time_average(time, signal["out"], *result_window(hold, period)) for code, hold in READS.items()}

    # OUT follows 1/Ci, so 1/OUT is a straight line in the code: the first result after the
    # move to 511 must reach that level
    first = time_average(time, signal["out"], *result_window(FIRST_511, period))
    first_256 = time_average(time, signal["out"], *result_window(FIRST_256, period))
    predicted = 1 / (1 / out[0] + (1 / out[256] - 1 / out[0]) * CODES / 256)
    for name, level in (("first", first), ("second", out[511])):
        if abs(level - predicted) > PREDICTION * predicted:
            raise MeasureError(f"the {name} result at code 511 is {level:.5f} V, not the {predicted:.5f} V that codes "
                               "0 and 256 predict")

    # Range and step scaled to 0.600 V at mid-code; the step from the span of 1/OUT
    step = TARGET_MV * (out[256] / out[0] - out[256] / out[511]) / CODES
    carry = TARGET_MV * (out[256] - out[255]) / out[256]
    ripple, glitch, alone = code_change(time, signal["out"], signal["ready"], float(np.median(supply)),
                                        CHANGE * period, RESULT * period, SHIFT * period)
    at_0 = (FIRST_START * period, (FIRST_START + CONVERSION + 0.2) * period)
    at_511 = ((FIRST_START + 4 * CONVERSION) * period, (FIRST_START + 5 * CONVERSION + 0.3) * period)
    sums = {name: float(signal["sum"][(time >= start) & (time <= stop)].min())
            for name, (start, stop) in (("sum_min_0_v", at_0), ("sum_min_511_v", at_511))}
    return {"out0_v": out[0], "out255_v": out[255], "out256_v": out[256], "out511_v": out[511],
            "ratio0": out[0] / out[256], "ratio511": out[511] / out[256],
            "range_mv": TARGET_MV * (out[511] - out[0]) / out[256], "step_mv": step,
            "step511_mv": step * (out[511] / out[256]) ** 2, "carry_step_mv": carry, "carry_steps": carry / step,
            "out511_first_v": first, "first_511_error_pct": (first - out[511]) / out[511] * 100,
            "out256_first_v": first_256, "first_256_error_pct": (first_256 - out[256]) / out[256] * 100,
            "change_ripple_mv": ripple * 1e3, "glitch_mv": glitch * 1e3, "trim_change_mv": alone * 1e3, **sums}


def main(argv):
    args, time, signal, latch = bench_arguments(__doc__, NAMES, argv)
    print(f"codes of the holds: {' '.join(str(code) for code in HOLD_CODES)}")
    report(codes_figures(time, signal, latch, args.period))


if __name__ == "__main__":
    run(main)
