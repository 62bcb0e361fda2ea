"""Core start-up time after supply ramps, a supply dip and power-down release."""

import argparse

import numpy as np

from measure.waveform import MeasureError, crossings, read_wrdata, report, run

NAMES = ["vcore", "clk", "supply", "pd", "y"]

# Fraction of the supply at which a slow ramp counts as finished
RAMP_END = 0.99


def sampled_settle(instants, samples, start, stop, tolerance):
    """Time from start until the samples (taken at instants) stay within tolerance of the last ones.

    A supply that falls also drops CLK, which makes one last sampling instant at the end
    of the window; the microsecond before stop is left out to drop it.
    """
    keep = (instants > start) & (instants < stop - 1e-6)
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
    """settle_us, the worst event; each event's own time, the supply at which a slow ramp starts the core, and the kick residue."""
    half = vdd / 2
    rises = crossings(time, signal["supply"], half, rising=True)
    falls = crossings(time, signal["supply"], half, rising=False)
    releases = crossings(time, signal["pd"], half, rising=False)
    entries = crossings(time, signal["pd"], half, rising=True)
    if rises.size < 3 or falls.size < 3 or releases.size < 1 or entries.size < 1:
        raise MeasureError("the run needs a fast ramp, a dip, a slow ramp and a PD release")
    if not falls[0] < rises[0] < falls[1] < rises[1] < falls[2] < rises[2] < entries[-1] < releases[-1]:
        raise MeasureError("the supply and PD events are out of order")

    # Slow ramp counts from its end
    ends = crossings(time, signal["supply"], RAMP_END * vdd, rising=True)
    ends = ends[ends > rises[2]]
    if ends.size == 0:
        raise MeasureError("the slow ramp never reaches its final supply")

    # Read the core 50 ns before each rising edge, at the end of phase 2, when Cs has been off
    # VCORE for half a period. At the sampling edge (the falling one) VCORE still carries a
    # residue of the Cs kick of 0.5 to 1.5 mV, which differs between sampling periods and the
    # periods that take no sample, so a 0.1% test there judges the sampler, not the core.
    rises_clk = crossings(time, signal["clk"], half, rising=True)
    falls_clk = crossings(time, signal["clk"], half, rising=False)
    instants = rises_clk - 50e-9
    samples = np.interp(instants, time, signal["vcore"])
    events = {"ramp": (rises[0], falls[1]), "dip": (rises[1], falls[2]),
              "slow_ramp": (ends[0], entries[-1]), "release": (releases[-1], time[-1])}
    figures = {}
    for name, (start, stop) in events.items():
        settle, final = sampled_settle(instants, samples, start, stop, tolerance)
        figures[f"settle_{name}_us"] = settle * 1e6
        figures[f"vcore_{name}_v"] = final
    figures["settle_us"] = max(figures[f"settle_{name}_us"] for name in events)

    # Kick residue at the sampling edge over the last 8 periods before the PD entry
    # VCORE at each falling edge against the end of the low half that follows it
    start = entries[-1] - 8 * (falls_clk[1] - falls_clk[0])
    edges = falls_clk[(falls_clk > start) & (falls_clk < entries[-1])]
    after = np.array([rises_clk[rises_clk > edge][0] for edge in edges if np.any(rises_clk > edge)])
    if after.size < 4:
        raise MeasureError("fewer than four sampling edges before the PD entry")
    loaded = np.interp(edges[:after.size] - 50e-9, time, signal["vcore"])
    free = np.interp(after - 50e-9, time, signal["vcore"])
    figures["kick_residue_mv"] = float(np.max(free - loaded)) * 1e3

    # Supply at which the core reaches 90% of its level on the slow ramp
    keep = (time > falls[2]) & (time < ends[0])
    up = np.nonzero(signal["vcore"][keep] > 0.9 * figures["vcore_slow_ramp_v"])[0]
    if up.size == 0:
        raise MeasureError("the core stays below 90% of its level over the whole slow ramp")
    figures["slow_ramp_core_on_supply_v"] = float(signal["supply"][keep][up[0]])
    figures["slow_ramp_y_max_v"] = float(signal["y"][keep].max())
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of " + " ".join(NAMES))
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    print(f"reading {args.data}")
    time, signal = read_wrdata(args.data, NAMES)
    print(f"{time.size} time points to {time[-1] * 1e3:.4g} ms")
    report(startup_figures(time, signal, args.vdd))


if __name__ == "__main__":
    run(main)
