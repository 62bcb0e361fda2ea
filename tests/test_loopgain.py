"""Tests of the loop-gain margins on two-pole loops with known answers."""

import subprocess
import sys

import numpy as np
import pytest

from measure.loopgain import loop_figures, margin, read_loops
from measure.waveform import MeasureError

FREQ = np.logspace(-1, 7, 161)
SUPPLY = 1.65e-6


def two_pole(gain, pole1, pole2, freq=FREQ):
    """Gain in dB and continuous phase in degrees of gain / ((1 + s/p1)(1 + s/p2))."""
    value = gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))
    return 20 * np.log10(np.abs(value)), np.degrees(np.unwrap(np.angle(value)))


def exact_margin(gain, pole1, pole2):
    """Unity-gain frequency and phase margin solved on a fine grid."""
    fine = np.logspace(0, 7, 200001)
    magnitude = gain / np.sqrt((1 + (fine / pole1) ** 2) * (1 + (fine / pole2) ** 2))
    ugf = fine[np.argmin(np.abs(magnitude - 1))]
    return ugf, 180 - np.degrees(np.arctan(ugf / pole1) + np.arctan(ugf / pole2))


def write_loops(path, loops, supply=SUPPLY):
    rows = []
    for gain_db, phase_deg in loops:
        for f, g, p in zip(FREQ, gain_db, phase_deg):
            rows.append(f" {f:.7e}  {g:.7e}  {f:.7e}  {p:.7e}  {f:.7e}  {supply:.7e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_two_pole_margin():
    print("gain 1000, poles at 10 Hz and 20 kHz")
    ugf, pm = margin(FREQ, *two_pole(1000, 10, 20e3))
    exact_ugf, exact_pm = exact_margin(1000, 10, 20e3)
    assert ugf == pytest.approx(exact_ugf, rel=0.02)
    assert pm == pytest.approx(exact_pm, abs=0.5)
    print("second pole at the unity-gain frequency gives about 45 deg")
    ugf, pm = margin(FREQ, *two_pole(1000, 10, 7.86e3))
    assert pm == pytest.approx(exact_margin(1000, 10, 7.86e3)[1], abs=0.5)
    assert 40 < pm < 55


def test_factor_of_two_in_gain():
    print("twice the gain doubles the unity-gain frequency of a one-pole loop")
    single, _ = margin(FREQ, *two_pole(1000, 10, 1e9))
    double, _ = margin(FREQ, *two_pole(2000, 10, 1e9))
    assert double == pytest.approx(2 * single, rel=0.01)
    assert single == pytest.approx(10e3, rel=0.01)


def test_phase_referred_to_zero():
    print("a phase that starts at -360 deg gives the same margin")
    gain_db, phase_deg = two_pole(1000, 10, 20e3)
    assert margin(FREQ, gain_db, phase_deg - 360)[1] == pytest.approx(margin(FREQ, gain_db, phase_deg)[1])


def test_positive_feedback_is_refused():
    print("a loop that starts at 180 deg is positive feedback")
    gain_db, phase_deg = two_pole(1000, 10, 20e3)
    with pytest.raises(MeasureError, match="positive feedback"):
        margin(FREQ, gain_db, phase_deg + 180)


def test_no_crossing_is_refused():
    print("a loop below unity, and one that never falls to unity")
    with pytest.raises(MeasureError, match="below unity"):
        margin(FREQ, *two_pole(0.5, 10, 20e3))
    with pytest.raises(MeasureError, match="stays above"):
        margin(FREQ, *two_pole(1e12, 1e9, 1e10))


def test_worst_state_in_either_order(tmp_path):
    print("the state with the nearer second pole is picked first or last")
    good = two_pole(1000, 10, 50e3)
    bad = two_pole(1000, 10, 10e3)
    for order in ([bad] + [good] * 15, [good] * 15 + [bad]):
        figures = loop_figures(read_loops(write_loops(tmp_path / "loop.dat", order)))
        assert figures["pm_deg"] == pytest.approx(exact_margin(1000, 10, 10e3)[1], abs=0.5)
        assert figures["pm_state"] == (0 if order[0] is bad else 15)


def test_zero_current_is_refused(tmp_path):
    print("a core at 5 nA a unit gives no margin")
    path = write_loops(tmp_path / "zero.dat", [two_pole(1000, 10, 20e3)] * 16, supply=16 * 5e-9)
    with pytest.raises(MeasureError, match="sits at"):
        loop_figures(read_loops(path))


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing file")
    with pytest.raises(MeasureError, match="cannot read"):
        read_loops(tmp_path / "absent.dat")
    print("garbled file")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 1 80 1 -3 1 1e-6\n 2 x 2 -6 2 1e-6\n")
    with pytest.raises(MeasureError):
        read_loops(garbled)
    print("wrong state count")
    path = write_loops(tmp_path / "few.dat", [two_pole(1000, 10, 20e3)] * 3)
    with pytest.raises(MeasureError, match="3 states"):
        loop_figures(read_loops(path))


def test_command_line_exit_codes(tmp_path):
    print("command line: a good file exits 0, a missing one exits 1")
    good = write_loops(tmp_path / "good.dat", [two_pole(1000, 10, 20e3)] * 16)
    result = subprocess.run([sys.executable, "-m", "measure.loopgain", str(good)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "pm_deg = " in result.stdout
    result = subprocess.run([sys.executable, "-m", "measure.loopgain", str(tmp_path / "absent.dat")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "pm_deg" not in result.stdout
