# Phase margin of loop-gain files

import sys

import numpy as np

from measure.waveform import MeasureError


def read_loop(path):
    """Read an ngspice wrdata file of frequency, real and imaginary loop gain."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    # Skip the optional header
    rows = [line.split() for line in lines if line.strip()]
    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    # Parse three columns a row
    data = []
    for number, row in enumerate(rows, start=1):
        if len(row) != 3 or not all(_is_number(field) for field in row):
            raise MeasureError(f"{path}: data row {number} is not three numbers: {' '.join(row)}")
        data.append([float(field) for field in row])
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds a value that is not finite")

    # Check the frequency axis
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def margin(frequency, loop):
    """Return phase margin (deg), its crossover (Hz) and low-frequency gain (dB).

    Where the gain crosses unity more than once, the smallest margin is returned.
    """
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # Check negative feedback at low frequency
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is not above unity at the lowest frequency")
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"loop gain phase is {phase[0]:.1f} deg at the lowest frequency, not negative feedback")

    # Find unity crossings
    log_magnitude = np.log(magnitude)
    crossings = np.nonzero(np.sign(log_magnitude[:-1]) != np.sign(log_magnitude[1:]))[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never crosses unity")

    # Interpolate on log frequency
    results = []
    for index in crossings:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        log_frequency = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180.0 + crossing_phase, float(np.exp(log_frequency))))
    phase_margin, crossover = min(results)
    return phase_margin, crossover, 20 * np.log10(magnitude[0])


def main(paths):
    if not paths:
        print("phase_margin: no loop-gain file given", file=sys.stderr)
        return 2

    # Measure each file
    cases = []
    for path in paths:
        try:
            phase_margin, crossover, gain = margin(*read_loop(path))
        except MeasureError as error:
            message = str(error) if str(error).startswith(path) else f"{path}: {error}"
            print(f"phase_margin: {message}", file=sys.stderr)
            return 1
        print(f"{path}: phase margin {phase_margin:.2f} deg at {crossover / 1e3:.2f} kHz, "
              f"low-frequency gain {gain:.1f} dB", flush=True)
        cases.append((phase_margin, crossover, gain, path))

    # Report the least stable
    phase_margin, crossover, gain, path = min(cases)
    print(f"least stable: {path}")
    print(f"pm_deg = {phase_margin:.2f}")
    print(f"gbw_khz = {crossover / 1e3:.2f}")
    print(f"dc_gain_db = {gain:.1f}")
    return 0


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
