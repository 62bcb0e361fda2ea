"""Wake-up figures of the whole macro from one wake bench run."""

import argparse

import numpy as np

from measure.latchcheck import check_file
from measure.waveform import MeasureError, crossings, peak_to_peak, read_wrdata, report, run, time_average

NAMES = ["out", "ready", "clk", "pd", "idd", "sum", "y", "vcore", "inj", "inj_gate"]

# Periods of one conversion: 16 samples, the REF step and the hold
CONVERSION_PERIODS = 18

# Injector current that defines the start-up sensor's trip level, a sixth of the
# loop amplifier's 6 nA tail
TRIP_CURRENT = 1e-9

# Time after the hold closes from which OUT's movement counts as OTA settling
HOLD_SKIP = 2e-6


def trip_level(gate, current, level=TRIP_CURRENT):
    """Gate voltage at which the injector replica first conducts level."""
    up = crossings(gate, current, level, rising=True)
    if up.size == 0:
        raise MeasureError(f"the injector replica never reaches {level:.3g} A")
    return float(up[0])


def hold_movement(time, out, clk, half, first_end, conversion, stop):
    """Largest change of OUT over a hold after HOLD_SKIP, over every hold ending after first_end."""
    falls = crossings(time, clk, half, rising=False)
    moves = []
    end = first_end
    while end <= stop + 1e-9:
        before = falls[falls < end]
        if before.size == 0:
            raise MeasureError(f"no falling clock edge before the hold ending at {end:.6g} s")
        start = before[-1] + HOLD_SKIP
        finish = end - 0.2e-6
        if finish - start < 2e-6:
            raise MeasureError(f"the hold ending at {end:.6g} s is shorter than {HOLD_SKIP + 2.2e-6:.3g} s")
        early = float(np.interp(start, time, out))
        late = float(np.interp(finish, time, out))
        moves.append(late - early)
        end += conversion
    if not moves:
        raise MeasureError("no whole hold after READY")
    worst = max(moves, key=abs)
    return abs(worst) * 1e3, len(moves)


def wake_figures(time, signal, vdd):
    """cycles, vout_v, error_pct, ripple_mv, idd_ua, sum_min_v, the hold movement and the sensor margin.

    sum_min_v counts from PD release. Before it the run starts from an operating point in
    which the sequencer's outputs are still undefined, so the summing node there says
    nothing about the design; power-down entries are judged by the powerdown bench.
    """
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
    t_edge = edges[edges <= t_ready][-1]

    # Settled output over the last whole conversion
    stop = time[-1]
    conversion = CONVERSION_PERIODS * period
    if stop - t_ready < 2 * conversion:
        raise MeasureError("less than two conversions after READY, so nothing is settled")
    vout = time_average(time, signal["out"], stop - conversion, stop)
    out_at_ready = float(np.interp(t_ready, time, signal["out"]))
    error = abs(out_at_ready - vout) / vout * 100

    # Ripple over the conversions after the first two results
    settled = t_ready + conversion
    ripple = peak_to_peak(time, signal["out"], settled, stop) * 1e3
    idd = abs(time_average(time, signal["idd"], stop - conversion, stop)) * 1e6

    # OTA settling seen on OUT during each later hold
    hold_mv, holds = hold_movement(time, signal["out"], signal["clk"], half, t_edge + conversion,
                                   conversion, stop)

    # Start-up sensor node under the Cs kick against the injector's trip level
    keep = (time >= settled) & (time <= stop)
    y_peak = float(signal["y"][keep].max())
    trip = trip_level(signal["inj_gate"], signal["inj"])
    return {"cycles": cycles, "vout_v": vout, "error_pct": error, "ripple_mv": ripple,
            "idd_ua": idd, "sum_min_v": float(signal["sum"][time >= releases[0]].min()), "period_us": period * 1e6,
            "hold_move_mv": hold_mv, "holds": holds, "vcore_min_v": float(signal["vcore"][keep].min()),
            "sensor_y_v": y_peak, "sensor_trip_v": trip, "sensor_margin_v": trip - y_peak}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of " + " ".join(NAMES))
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--latch", required=True, help="latch record of the same run (measure.latchcheck)")
    parser.add_argument("--code", type=int, default=256, help="trim code of every conversion")
    args = parser.parse_args(argv)
    print(f"checking the latched code and VZ in {args.latch}")
    records = check_file(args.latch)
    if any(record["code"] != args.code for record in records):
        raise MeasureError(f"the holds released codes {[record['code'] for record in records]}, not {args.code}")
    print(f"reading {args.data}")
    time, signal = read_wrdata(args.data, NAMES)
    print(f"{time.size} time points to {time[-1] * 1e3:.4g} ms")
    report(wake_figures(time, signal, args.vdd))


if __name__ == "__main__":
    run(main)
