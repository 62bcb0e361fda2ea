"""Wake-up figures of the whole macro from one wake bench run."""

import argparse

import numpy as np

from measure.waveform import MeasureError, crossings, peak_to_peak, read_wrdata, report, run, time_average

NAMES = ["out", "ready", "clk", "pd", "idd", "sum"]


def wake_figures(time, signal, vdd):
    """cycles, vout_v, error_pct, ripple_mv, idd_ua and sum_min_v of one wake-up and its conversions."""
    half = vdd / 2
    releases = crossings(time, signal["pd"], half, rising=False)
    if releases.size == 0:
        raise MeasureError("PD never falls, so there is no wake-up")
    edges = crossings(time, signal["clk"], half, rising=True)
    edges = edges[edges > releases[0]]
    if edges.size < 3:
        raise MeasureError("fewer than three clock edges after PD release")
    period = float(np.median(np.diff(edges)))
    ready = crossings(time, signal["ready"], half, rising=True)
    ready = ready[ready > edges[0]]
    if ready.size == 0:
        raise MeasureError("READY never rises after PD release")
    t_ready = ready[0]
    cycles = int(np.count_nonzero((edges > edges[0]) & (edges <= t_ready)))

    # Settled output over the last whole conversion
    stop = time[-1]
    conversion = 17 * period
    if stop - t_ready < 2 * conversion:
        raise MeasureError("less than two conversions after READY, so nothing is settled")
    vout = time_average(time, signal["out"], stop - conversion, stop)
    out_at_ready = float(np.interp(t_ready, time, signal["out"]))
    error = abs(out_at_ready - vout) / vout * 100

    # Ripple over the conversions after the first two results
    ripple = peak_to_peak(time, signal["out"], t_ready + conversion, stop) * 1e3
    idd = abs(time_average(time, signal["idd"], stop - conversion, stop)) * 1e6
    return {"cycles": cycles, "vout_v": vout, "error_pct": error, "ripple_mv": ripple,
            "idd_ua": idd, "sum_min_v": float(signal["sum"].min()), "period_us": period * 1e6}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of " + " ".join(NAMES))
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    print(f"reading {args.data}")
    time, signal = read_wrdata(args.data, NAMES)
    report(wake_figures(time, signal, args.vdd))


if __name__ == "__main__":
    run(main)
