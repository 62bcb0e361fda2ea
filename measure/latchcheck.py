"""Latched trim code and REF-step latch at each conversion of a whole-macro run."""

import argparse

import numpy as np

from measure.waveform import MeasureError, crossings, read_wrdata, run

BITS = 9
NAMES = (["vdd", "clk", "lat", "hold", "vz"] + [f"b{bit}" for bit in range(BITS)]
         + [f"tq{bit}" for bit in range(BITS)])

# Lines that the save and wrdata of a bench must list, in NAMES order
VECTORS = (["v(vdd)", "v(clk)", "v(xdut.lat)", "v(xdut.hold)", "v(xdut.vz)"]
           + [f"v(xdut.b{bit})" for bit in range(BITS)] + [f"v(xdut.tq{bit})" for bit in range(BITS)])

# Time after LAT closes from which the latched code must hold still
SETTLE = 50e-9

# Time after the hold closes at which VZ must be high
VZ_HIGH_AT = 0.1e-6


def share(signal, vdd):
    """A logic node as a share of the supply at each time point."""
    return signal / np.maximum(vdd, 0.1)


def code_at(bits, index):
    """Code of the bit shares at one time index."""
    return sum(1 << bit for bit, level in enumerate(bits) if level[index] > 0.5)


def codes(bits):
    """Code at every time point from the bit shares."""
    total = np.zeros(bits[0].shape, dtype=int)
    for bit, level in enumerate(bits):
        total += (level > 0.5).astype(int) << bit
    return total


def pulses(time, level):
    """(rise, fall) pairs of a 0/1 share, each pulse whole inside the record."""
    rises = crossings(time, level, 0.5, rising=True)
    falls = crossings(time, level, 0.5, rising=False)
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            pairs.append((float(rise), float(after[0])))
    return pairs


def check_conversions(time, signal):
    """One record per hold: the code released on TQ, the latched code and VZ.

    The released code is the one on TQ when LAT last closed before the hold. From then to
    the end of the hold, every time point must show that code on B0..B8, and VZ must stay
    low up to the rising clock edge that starts the REF step (two edges before the hold)
    and be high just after the hold closes. Returns the records; raises on the first miss.
    """
    vdd = signal["vdd"]
    clk, lat, hold, vz = (share(signal[name], vdd) for name in ("clk", "lat", "hold", "vz"))
    latched = codes([share(signal[f"b{bit}"], vdd) for bit in range(BITS)])
    released = codes([share(signal[f"tq{bit}"], vdd) for bit in range(BITS)])
    lat_closes = crossings(time, lat, 0.5, rising=False)
    edges = crossings(time, clk, 0.5, rising=True)
    holds = pulses(time, hold)
    if not holds:
        raise MeasureError("no hold closes in the record, so no conversion can be checked")

    records = []
    for hold_rise, hold_fall in holds:
        before = lat_closes[lat_closes < hold_rise]
        if before.size == 0:
            raise MeasureError(f"no LAT closes before the hold at {hold_rise * 1e6:.2f} us")
        close = float(before[-1])
        index = np.searchsorted(time, close)
        expected = int(released[max(index - 1, 0)])

        # Latched code from LAT's close to the hold's end
        keep = (time >= close + SETTLE) & (time <= hold_fall)
        wrong = np.nonzero(latched[keep] != expected)[0]
        if wrong.size:
            first = np.nonzero(keep)[0][wrong[0]]
            raise MeasureError(f"latched code {latched[first]} at {time[first] * 1e6:.3f} us, against code "
                               f"{expected} released on TQ when LAT closed at {close * 1e6:.3f} us")

        # VZ low through the samples, high in the hold
        step_edges = edges[edges < hold_rise]
        if step_edges.size < 2:
            raise MeasureError(f"fewer than two clock edges before the hold at {hold_rise * 1e6:.2f} us")
        step = float(step_edges[-2])
        if step <= close:
            raise MeasureError(f"the REF step edge at {step * 1e6:.3f} us comes before LAT closes")
        early = (time >= close) & (time <= step)
        high = np.nonzero(vz[early] > 0.5)[0]
        if high.size:
            first = np.nonzero(early)[0][high[0]]
            raise MeasureError(f"VZ high at {time[first] * 1e6:.3f} us, before the REF step at {step * 1e6:.3f} us")
        if float(np.interp(hold_rise + VZ_HIGH_AT, time, vz)) < 0.5:
            raise MeasureError(f"VZ low in the hold at {hold_rise * 1e6:.3f} us")
        records.append({"lat_close": close, "hold": hold_rise, "code": expected})
    return records


def check_segments(time, signal, power_down, supply_low, start=0.0):
    """Latched code and VZ in a run that has no REF step: returns the number of segments checked.

    Nothing before start is judged: a run starts from an operating point in which the
    sequencer's outputs are undefined until reset has been released.
    From each close of LAT to the next opening, a power-down (power_down above half the
    supply) or the supply falling below supply_low, the latched code must equal the code on
    TQ when LAT closed. No conversion reaches its REF step, so VZ must stay low wherever
    the macro is active and powered.
    """
    vdd = signal["vdd"]
    lat, vz = share(signal["lat"], vdd), share(signal["vz"], vdd)
    down = (share(power_down, vdd) > 0.5) | (time < start)
    low = vdd < supply_low
    latched = codes([share(signal[f"b{bit}"], vdd) for bit in range(BITS)])
    released = codes([share(signal[f"tq{bit}"], vdd) for bit in range(BITS)])
    if pulses(time, share(signal["hold"], vdd)):
        raise MeasureError("a hold closes in a run that is checked as having no REF step")
    opens = crossings(time, lat, 0.5, rising=True)
    checked = 0
    for close in crossings(time, lat, 0.5, rising=False):
        index = np.searchsorted(time, close)
        if low[index] or down[index]:
            continue
        ends = [time[-1]] + [float(t) for t in opens[opens > close][:1]]
        stops = np.nonzero((down | low) & (time > close))[0]
        if stops.size:
            ends.append(float(time[stops[0]]))
        end = min(ends)
        expected = int(released[max(index - 1, 0)])
        keep = (time >= close + SETTLE) & (time < end)
        wrong = np.nonzero(latched[keep] != expected)[0]
        if wrong.size:
            first = np.nonzero(keep)[0][wrong[0]]
            raise MeasureError(f"latched code {latched[first]} at {time[first] * 1e6:.3f} us, against code "
                               f"{expected} released on TQ when LAT closed at {close * 1e6:.3f} us")
        checked += 1
    active = ~down & ~low
    high = np.nonzero(active & (vz > 0.5))[0]
    if high.size:
        raise MeasureError(f"VZ high at {time[high[0]] * 1e6:.3f} us in a run with no REF step")
    if checked == 0:
        raise MeasureError("LAT never closes while the macro is active, so no code can be checked")
    return checked


def bench_arguments(description, names, argv):
    """Parse a whole-macro post script's data, --latch and --period, and read both records.

    Returns (args, time, signal, latch), the records checked to share their time points.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("data", help="wrdata file of " + " ".join(names))
    parser.add_argument("--latch", required=True, help="latch record of the same run (measure.latchcheck)")
    parser.add_argument("--period", type=float, default=30.5176e-6)
    args = parser.parse_args(argv)
    print(f"reading {args.data} and {args.latch}")
    time, signal = read_wrdata(args.data, names)
    latch_time, latch = read_wrdata(args.latch, NAMES)
    if not np.array_equal(latch_time, time):
        raise MeasureError(f"{args.latch} and {args.data} have different time points")
    return args, time, signal, latch


def check_file(path, expected_codes=None):
    """Read a bench's latch record and check it; expected_codes lists the code of each hold in order."""
    time, signal = read_wrdata(path, NAMES)
    records = check_conversions(time, signal)
    if expected_codes is not None:
        got = [record["code"] for record in records]
        if got != list(expected_codes):
            raise MeasureError(f"the holds released codes {got}, but the bench's stimulus asks for {list(expected_codes)}")
    for record in records:
        print(f"latch check: code {record['code']} held from LAT close at {record['lat_close'] * 1e6:.2f} us "
              f"to the hold at {record['hold'] * 1e6:.2f} us, VZ low until the REF step")
    return records


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of " + " ".join(NAMES))
    parser.add_argument("--codes", type=int, nargs="*", help="code expected at each hold, in order")
    args = parser.parse_args(argv)
    records = check_file(args.data, args.codes)
    print(f"conversions_checked = {len(records)}")


if __name__ == "__main__":
    run(main)
