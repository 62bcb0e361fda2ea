"""Tests of the box-method TC on curves with known answers."""

import subprocess
import sys

import numpy as np
import pytest

from measure.boxtc import read_states, tc_figures
from measure.waveform import MeasureError

TEMPS = np.arange(0.0, 70.01, 2.5)
NOMINAL = 1.6e-6


def write_states(path, curves, current=NOMINAL):
    """Write curves as ngspice wrdata would: temp, vcore, temp, -supply current, one block a state."""
    rows = []
    for curve in curves:
        for temp, value in zip(TEMPS, curve):
            rows.append(f" {temp:.7e}  {value:.9e}  {temp:.7e} {-current:.7e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(path, **options):
    return tc_figures(*read_states(path), **options)


def test_straight_line(tmp_path):
    print("line of 70 uV/C about 0.75 V gives 70e-6 / 0.75 * 1e6 = 93.3 ppm/C")
    line = 0.75 + 70e-6 * (TEMPS - 35)
    result = figures(write_states(tmp_path / "line.dat", [line] * 16))
    assert result["tc_ppm"] == pytest.approx(93.333, rel=1e-4)
    assert result["vcore_mean_v"] == pytest.approx(0.75, rel=1e-6)


def test_factor_of_two(tmp_path):
    print("twice the slope gives twice the figure")
    single = figures(write_states(tmp_path / "a.dat", [0.75 + 20e-6 * (TEMPS - 35)] * 16))["tc_ppm"]
    double = figures(write_states(tmp_path / "b.dat", [0.75 + 40e-6 * (TEMPS - 35)] * 16))["tc_ppm"]
    assert double == pytest.approx(2 * single, rel=1e-6)
    assert single == pytest.approx(20e-6 / 0.75 * 1e6, rel=1e-6)


def test_parabola_with_peak_inside(tmp_path):
    print("parabola peaking at 35 C, 1 mV deep at the ends")
    parabola = 0.8 - 1e-3 * ((TEMPS - 35) / 35) ** 2
    result = figures(write_states(tmp_path / "p.dat", [parabola] * 16))
    assert result["tc_ppm"] == pytest.approx(1e-3 / (np.mean(parabola) * 70) * 1e6, rel=1e-6)


def test_maximum_before_and_after_minimum(tmp_path):
    print("falling and rising curves of equal swing give equal figures")
    falling = 0.75 - 30e-6 * TEMPS
    rising = 0.75 - 30e-6 * 70 + 30e-6 * TEMPS
    first = figures(write_states(tmp_path / "f.dat", [falling] * 16))["tc_ppm"]
    second = figures(write_states(tmp_path / "r.dat", [rising] * 16))["tc_ppm"]
    assert first == pytest.approx(second, rel=1e-9)
    assert first == pytest.approx(30e-6 * 70 / (np.mean(falling) * 70) * 1e6, rel=1e-9)


def test_mean_of_states_not_worst_state(tmp_path):
    print("opposite slopes in two halves of the states cancel in the mean")
    up = 0.75 + 50e-6 * (TEMPS - 35)
    down = 0.75 - 50e-6 * (TEMPS - 35)
    result = figures(write_states(tmp_path / "m.dat", [up] * 8 + [down] * 8))
    assert result["tc_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert result["tc_state_worst_ppm"] == pytest.approx(50e-6 * 70 / (0.75 * 70) * 1e6, rel=1e-6)
    print("worst state picked in either order")
    steep = 0.75 + 80e-6 * (TEMPS - 35)
    for order in ([up] * 15 + [steep], [steep] + [up] * 15):
        result = figures(write_states(tmp_path / "w.dat", order))
        assert result["tc_state_worst_ppm"] == pytest.approx(80e-6 / 0.75 * 1e6, rel=1e-6)


def test_zero_current_is_refused(tmp_path):
    print("a core at 10 nA a unit gives no figure")
    flat = np.full_like(TEMPS, 0.01)
    with pytest.raises(MeasureError, match="sits at"):
        figures(write_states(tmp_path / "z.dat", [flat] * 16, current=16 * 10e-9))


def test_wrong_state_count_is_refused(tmp_path):
    print("15 states instead of 16")
    with pytest.raises(MeasureError, match="15 states"):
        figures(write_states(tmp_path / "s.dat", [0.75 + 0 * TEMPS] * 15))


def test_short_range_is_refused(tmp_path):
    print("a sweep that stops at 50 C")
    path = write_states(tmp_path / "short.dat", [0.75 + 0 * TEMPS] * 16)
    temps, vcore, current = read_states(path)
    keep = temps <= 50
    with pytest.raises(MeasureError, match="not over"):
        tc_figures(temps[keep], vcore[:, keep], current[:, keep])


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing file")
    with pytest.raises(MeasureError, match="cannot read"):
        read_states(tmp_path / "absent.dat")
    print("garbled file")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0.0 0.75 0.0 -1.6e-6\n 2.5 nan? 2.5\n")
    with pytest.raises(MeasureError):
        read_states(garbled)
    print("three columns")
    narrow = tmp_path / "narrow.dat"
    narrow.write_text(" 0.0 0.75 0.0\n 2.5 0.75 2.5\n")
    with pytest.raises(MeasureError, match="columns"):
        read_states(narrow)


def test_command_line_exit_codes(tmp_path):
    print("command line: a good file exits 0 and prints tc_ppm, a missing one exits 1")
    good = write_states(tmp_path / "good.dat", [0.75 + 70e-6 * (TEMPS - 35)] * 16)
    result = subprocess.run([sys.executable, "-m", "measure.boxtc", str(good)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "tc_ppm = 93.33" in result.stdout
    result = subprocess.run([sys.executable, "-m", "measure.boxtc", str(tmp_path / "absent.dat")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "tc_ppm" not in result.stdout
