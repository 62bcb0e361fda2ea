"""Core start-up time after a supply ramp, power-down release and a supply dip, and of the core alone."""

import argparse

import numpy as np

from measure.latchcheck import NAMES as LATCH_NAMES, check_segments
from measure.waveform import MeasureError, crossings, read_wrdata, report, run

NAMES = ["vcore", "clk", "supply", "pd", "rst_n", "y", "pdi"]
CORE_NAMES = ["core_supply", "core_vcore", "core_y"]

# Fraction of the supply at which a slow ramp counts as finished
RAMP_END = 0.99

# Sampling grid of the core alone, which no Cs kicks
CORE_GRID = 1e-6

# Every event's final level against the PD release's
AGREEMENT = 1e-3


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


def macro_events(time, signal, vdd):
    """(start, stop) of the macro's ramp, PD release and dip, checking their order and RST_N.

    RST_N holds the macro in power-down through each supply event, so the core's start-up
    after a ramp or a dip counts from RST_N's release, synchroniser edges included. The PD
    release's window ends where RST_N falls before the dip.
    """
    half = vdd / 2
    rises = crossings(time, signal["supply"], half, rising=True)
    falls = crossings(time, signal["supply"], half, rising=False)
    entries = crossings(time, signal["pd"], half, rising=True)
    releases = crossings(time, signal["pd"], half, rising=False)
    resets = crossings(time, signal["rst_n"], half, rising=False)
    unresets = crossings(time, signal["rst_n"], half, rising=True)
    if rises.size != 2 or falls.size != 2 or entries.size != 1 or releases.size != 1:
        raise MeasureError(f"the macro needs a ramp, a PD pulse and a dip: the supply rises {rises.size} times and "
                           f"falls {falls.size} times, PD rises {entries.size} times and falls {releases.size} times")
    if resets.size != 1 or unresets.size != 2:
        raise MeasureError(f"RST_N must be released after the ramp and held through the dip: it falls {resets.size} "
                           f"times and rises {unresets.size} times")
    if not (falls[0] < rises[0] < unresets[0] < entries[0] < releases[0] < resets[0] < falls[1] < rises[1]
            < unresets[1]):
        raise MeasureError("the macro's supply, RST_N and PD events are out of order")

    # RST_N held through each supply event until VDD is back in range
    for fall, rise, release in zip(falls, rises, unresets):
        in_range = crossings(time, signal["supply"], 0.9 * vdd, rising=True)
        in_range = in_range[in_range > rise]
        if in_range.size == 0 or release < in_range[0]:
            raise MeasureError(f"RST_N is released before VDD is back in range after {fall * 1e6:.1f} us")
    return {"ramp": (unresets[0], entries[0]), "release": (releases[0], resets[0]), "dip": (unresets[1], time[-1])}


def core_events(time, signal, vdd):
    """(start, stop) of the core alone's slow ramp, from its end, and its dip."""
    half = vdd / 2
    rises = crossings(time, signal["core_supply"], half, rising=True)
    falls = crossings(time, signal["core_supply"], half, rising=False)
    if rises.size != 2 or falls.size != 2 or not falls[0] < rises[0] < falls[1] < rises[1]:
        raise MeasureError("the core alone needs a slow ramp and then a dip")
    ends = crossings(time, signal["core_supply"], RAMP_END * vdd, rising=True)
    ends = ends[(ends > rises[0]) & (ends < falls[1])]
    if ends.size == 0:
        raise MeasureError("the slow ramp never reaches its final supply")

    # The slow ramp's window ends as the supply starts to fall, since no clock samples the core here
    drops = crossings(time, signal["core_supply"], RAMP_END * vdd, rising=False)
    drops = drops[drops > ends[0]]
    return {"slow_ramp": (ends[0], drops[0]), "core_dip": (rises[1], time[-1])}, rises[0]


def startup_figures(time, signal, vdd, tolerance=1e-3, core=None):
    """settle_us, the worst event; each event's own time and level, the kick residue and the slow ramp's figures.

    core is the core alone's record as (time, signals) when it comes from a run of its own;
    without it the core's signals are read from signal.
    """
    half = vdd / 2
    core_time, core_signal = (time, signal) if core is None else core
    events = macro_events(time, signal, vdd)
    alone, slow_start = core_events(core_time, core_signal, vdd)

    # Read the macro's core 50 ns before each rising edge, at the end of phase 2, when Cs has
    # been off VCORE for half a period. At the sampling edge (the falling one) VCORE still
    # carries a residue of the Cs kick of 0.5 to 1.5 mV, which differs between sampling
    # periods and the periods that take no sample, so a 0.1% test there judges the sampler.
    rises_clk = crossings(time, signal["clk"], half, rising=True)
    falls_clk = crossings(time, signal["clk"], half, rising=False)
    instants = rises_clk - 50e-9
    samples = np.interp(instants, time, signal["vcore"])
    figures = {}
    for name, (start, stop) in events.items():
        settle, final = sampled_settle(instants, samples, start, stop, tolerance)
        figures[f"settle_{name}_us"] = settle * 1e6
        figures[f"vcore_{name}_v"] = final
    grid = np.arange(core_time[0], core_time[-1], CORE_GRID)
    sampled = np.interp(grid, core_time, core_signal["core_vcore"])
    for name, (start, stop) in alone.items():
        settle, final = sampled_settle(grid, sampled, start, stop, tolerance)
        figures[f"settle_{name}_us"] = settle * 1e6
        figures[f"vcore_{name}_v"] = final
    figures["settle_us"] = max(figures[f"settle_{name}_us"] for name in list(events) + list(alone))

    # Each final level against the PD release's, so a core stuck off its level is no settled one
    reference = figures["vcore_release_v"]
    for name in list(events) + list(alone):
        level = figures[f"vcore_{name}_v"]
        if abs(level - reference) > AGREEMENT * abs(reference):
            raise MeasureError(f"the core settles at {level:.6f} V after the {name.replace('_', ' ')}, "
                               f"against {reference:.6f} V after PD release")

    # Kick residue at the sampling edge over the last 8 periods before the PD entry
    # VCORE at each falling edge against the end of the low half that follows it
    entry = events["ramp"][1]
    start = entry - 8 * float(np.median(np.diff(falls_clk)))
    edges = falls_clk[(falls_clk > start) & (falls_clk < entry)]
    after = np.array([rises_clk[rises_clk > edge][0] for edge in edges if np.any(rises_clk > edge)])
    if after.size < 4:
        raise MeasureError("fewer than four sampling edges before the PD entry")
    loaded = np.interp(edges[:after.size] - 50e-9, time, signal["vcore"])
    free = np.interp(after - 50e-9, time, signal["vcore"])
    figures["kick_residue_mv"] = float(np.max(free - loaded)) * 1e3

    # Supply at which the core alone reaches 90% of its level on the slow ramp
    keep = (core_time > slow_start - 0.5 * CORE_GRID) & (core_time < alone["slow_ramp"][0])
    up = np.nonzero(core_signal["core_vcore"][keep] > 0.9 * figures["vcore_slow_ramp_v"])[0]
    if up.size == 0:
        raise MeasureError("the core stays below 90% of its level over the whole slow ramp")
    figures["slow_ramp_core_on_supply_v"] = float(core_signal["core_supply"][keep][up[0]])
    figures["slow_ramp_y_max_v"] = float(core_signal["core_y"][keep].max())
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of " + " ".join(NAMES))
    parser.add_argument("--core", required=True, help="wrdata file of the core alone's " + " ".join(CORE_NAMES))
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--latch", required=True, help="latch record of the same run (measure.latchcheck)")
    args = parser.parse_args(argv)
    print(f"reading {args.data}")
    time, signal = read_wrdata(args.data, NAMES)
    print(f"{time.size} time points to {time[-1] * 1e3:.4g} ms")
    print(f"reading {args.core}")
    core_time, core_signal = read_wrdata(args.core, CORE_NAMES)
    print(f"{core_time.size} time points of the core alone to {core_time[-1] * 1e3:.4g} ms")
    latch_time, latch = read_wrdata(args.latch, LATCH_NAMES)
    if not np.array_equal(latch_time, time):
        raise MeasureError(f"{args.latch} and {args.data} have different time points")
    releases = crossings(time, signal["rst_n"], args.vdd / 2, rising=True)
    if releases.size == 0:
        raise MeasureError("RST_N is never released")
    segments = check_segments(time, latch, signal["pdi"], 0.9 * args.vdd, start=float(releases[0]))
    print(f"latch check: the code held in {segments} segments from LAT's close, VZ low throughout")
    report(startup_figures(time, signal, args.vdd, core=(core_time, core_signal)))


if __name__ == "__main__":
    run(main)
