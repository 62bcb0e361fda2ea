"""Power-down entries, the summing node around them, and the power-down current."""


import numpy as np

from measure.latchcheck import bench_arguments, check_conversions, share
from measure.waveform import MeasureError, crossings, report, run, time_average

NAMES = ["idd", "out", "ready", "sum", "pd", "rst_n", "smp_en", "vcmz_en", "hold_en", "pdq"]

# Periods of the conversion at which the two PD entries must be taken
ENTRY_PERIODS = (15, 17)

# Windows, in periods: the summing node around each entry, and the current
SUM_WINDOWS = {"p15": (33, 37), "p17": (68, 90), "rst": (123, 126)}
CURRENT_WINDOW = (80.25, 90.25)


def entry_period(time, signal, vdd, edges, entry, period):
    """Period of the conversion in which the rising edge at entry takes PD."""
    starts = crossings(time, share(signal["smp_en"], vdd), 0.5, rising=True)
    starts = starts[starts < entry]
    if starts.size == 0:
        raise MeasureError(f"no conversion runs before the entry at {entry * 1e6:.1f} us")
    start = edges[np.argmin(np.abs(edges - starts[-1]))]
    return int(round((entry - start) / period))


def powerdown_figures(time, signal, latch, period):
    """Figures of the run, after checking where each entry landed."""
    vdd = latch["vdd"]
    edges = crossings(time, share(latch["clk"], vdd), 0.5, rising=True)
    pd = share(signal["pd"], vdd)
    pdq_rises = crossings(time, share(signal["pdq"], vdd), 0.5, rising=True)

    # Each PD entry is the first rising edge that finds PD high
    rises = crossings(time, pd, 0.5, rising=True)
    if rises.size != len(ENTRY_PERIODS):
        raise MeasureError(f"PD rises {rises.size} times after the first release, not {len(ENTRY_PERIODS)}")
    figures = {}
    for rise, expected in zip(rises, ENTRY_PERIODS):
        taken = edges[edges > rise]
        if taken.size == 0:
            raise MeasureError(f"no clock edge takes PD after {rise * 1e6:.1f} us")
        entry = float(taken[0])
        landed = entry_period(time, signal, vdd, edges, entry, period)
        if landed != expected:
            raise MeasureError(f"PD is taken in period {landed} of the conversion, not {expected}")
        if not np.any((pdq_rises > entry) & (pdq_rises < entry + 2.5 * period)):
            raise MeasureError(f"the macro does not power down after the entry at {entry * 1e6:.1f} us")
        figures[f"entry_{expected}_period"] = landed

    # RST_N falls inside the hold
    resets = crossings(time, share(signal["rst_n"], vdd), 0.5, rising=False)
    resets = resets[resets > edges[0]]
    if resets.size != 1:
        raise MeasureError(f"RST_N falls {resets.size} times after the start, not once")
    reset = float(resets[0])
    if float(np.interp(reset - 10e-9, time, share(latch["hold"], vdd))) < 0.5:
        raise MeasureError(f"RST_N falls at {reset * 1e6:.2f} us with the hold open")
    if not np.any((pdq_rises > reset) & (pdq_rises < reset + 1e-6)):
        raise MeasureError("the macro does not power down at once when RST_N falls")

    # Code and VZ in every hold
    records = check_conversions(time, latch)
    if any(record["code"] != 256 for record in records):
        raise MeasureError(f"the holds released codes {[record['code'] for record in records]}, not 256")

    # Summing node, current and the outputs in power-down
    for name, (start, stop) in SUM_WINDOWS.items():
        keep = (time >= start * period) & (time <= stop * period)
        figures[f"sum_min_{name}_v"] = float(signal["sum"][keep].min())
    figures["sum_min_v"] = min(figures[f"sum_min_{name}_v"] for name in SUM_WINDOWS)
    start, stop = (edge * period for edge in CURRENT_WINDOW)
    figures["idd_na"] = abs(time_average(time, signal["idd"], start, stop)) * 1e9
    keep = (time >= start) & (time <= stop)
    figures["out_pd_v"] = float(signal["out"][keep].max())
    figures["ready_pd_v"] = float(signal["ready"][keep].max())
    figures["sum_pd_v"] = float(np.interp(SUM_WINDOWS["p17"][1] * period, time, signal["sum"]))
    return figures


def main(argv):
    args, time, signal, latch = bench_arguments(__doc__, NAMES, argv)
    report(powerdown_figures(time, signal, latch, args.period))


if __name__ == "__main__":
    run(main)
