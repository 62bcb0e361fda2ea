"""Core start-up time after a supply ramp, a supply dip and power-down release."""

import argparse

import numpy as np

from measure.waveform import MeasureError, crossings, read_wrdata, report, run

NAMES = ["vcore", "clk", "supply", "pd"]


def sampled_settle(instants, samples, start, stop, tolerance):
    """Time from start until the samples (taken at instants) stay within tolerance of the last ones."""
    keep = (instants > start) & (instants < stop)
    t, v = instants[keep], samples[keep]
    if t.size < 6:
        raise MeasureError(f"fewer than six samples between {start:.6g} s and {stop:.6g} s")
    final = float(np.mean(v[-3:]))
    if abs(final) < 1e-3:
        raise MeasureError(f"the core sits at {final:.4g} V after the event at {start:.6g} s")
    outside = np.nonzero(np.abs(v - final) > tolerance * abs(final))[0]
    if outside.size and outside[-1] >= t.size - 3:
        raise MeasureError(f"the core has not settled before {stop:.6g} s")
    settled = t[outside[-1] + 1] if outside.size else t[0]
    return float(settled - start), final


def startup_figures(time, signal, vdd, tolerance=1e-3):
    """settle_us: the worst of the three events; each event's own time too."""
    half = vdd / 2
    rises = crossings(time, signal["supply"], half, rising=True)
    falls = crossings(time, signal["supply"], half, rising=False)
    releases = crossings(time, signal["pd"], half, rising=False)
    entries = crossings(time, signal["pd"], half, rising=True)
    if rises.size < 2 or falls.size < 1 or releases.size < 1:
        raise MeasureError("the run needs a supply ramp, a dip and a PD release")
    instants = crossings(time, signal["clk"], half, rising=False) - 50e-9
    samples = np.interp(instants, time, signal["vcore"])
    events = {"ramp": (rises[0], falls[0]), "dip": (rises[1], entries[entries > rises[1]][0] if np.any(entries > rises[1]) else time[-1]),
              "release": (releases[-1], time[-1])}
    figures = {}
    for name, (start, stop) in events.items():
        settle, final = sampled_settle(instants, samples, start, stop, tolerance)
        figures[f"settle_{name}_us"] = settle * 1e6
        figures[f"vcore_{name}_v"] = final
    figures["settle_us"] = max(figures[f"settle_{name}_us"] for name in events)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of " + " ".join(NAMES))
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    print(f"reading {args.data}")
    time, signal = read_wrdata(args.data, NAMES)
    report(startup_figures(time, signal, args.vdd))


if __name__ == "__main__":
    run(main)
