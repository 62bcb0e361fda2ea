"""Phase margin and unity-gain frequency of a loop gain, worst over the rotation states."""

import argparse

import numpy as np

from measure.waveform import MeasureError, load_table, report, run, split_sweeps


def read_loops(path):
    """Split a wrdata file of (f, gain dB, f, phase deg, f, supply current) into one block a state."""
    data = load_table(path, ["gain_db", "phase_deg", "supply current"], min_rows=4)
    return [(block[:, 0], block[:, 1], block[:, 3], float(np.abs(block[0, 5])))
            for block in split_sweeps(data)]


def margin(freq, gain_db, phase_deg):
    """Unity-gain frequency and phase margin of one loop gain whose low-frequency phase is near 0."""
    if gain_db[0] <= 0:
        raise MeasureError(f"the loop gain is {gain_db[0]:.3g} dB at {freq[0]:.3g} Hz, below unity")

    # Refer the phase to the low-frequency end, which is 0 for negative feedback
    phase = phase_deg - 360 * np.round(phase_deg[0] / 360)
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} deg, not near 0 (positive feedback?)")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError(f"the loop gain stays above unity up to {freq[-1]:.3g} Hz")
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_f = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return float(10 ** log_f), float(180 + phase_at)


def loop_figures(loops, states=16, units=16, min_unit_current=20e-9):
    """pm_deg and ugf_khz of the least stable state; the core current is checked first."""
    if len(loops) != states:
        raise MeasureError(f"found {len(loops)} states, expected {states}")
    worst = None
    for index, (freq, gain_db, phase_deg, current) in enumerate(loops):
        if current / units < min_unit_current:
            raise MeasureError(f"the core sits at {current / units * 1e9:.3g} nA a unit in state {index}; "
                               "no phase margin")
        ugf, pm = margin(freq, gain_db, phase_deg)
        print(f"state {index}: unity gain at {ugf / 1e3:.3g} kHz, phase margin {pm:.1f} deg")
        if worst is None or pm < worst[1]:
            worst = (ugf, pm, index, gain_db[0])
    return {"pm_deg": worst[1], "ugf_khz": worst[0] / 1e3, "pm_state": worst[2], "dc_gain_db": worst[3]}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of gain_db, phase_deg and supply current, one AC sweep a state")
    parser.add_argument("--states", type=int, default=16)
    parser.add_argument("--units", type=int, default=16, help="units that share the supply current")
    parser.add_argument("--min-unit-current", type=float, default=20e-9,
                        help="a fifth of the nominal unit current, in A")
    args = parser.parse_args(argv)
    print(f"reading {args.data}")
    loops = read_loops(args.data)
    print(f"{len(loops)} states, {len(loops[0][0])} frequencies from {loops[0][0][0]:.3g} Hz "
          f"to {loops[0][0][-1]:.3g} Hz")
    report(loop_figures(loops, args.states, args.units, args.min_unit_current))


if __name__ == "__main__":
    run(main)
