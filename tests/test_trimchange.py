"""Tests of the trim-change figure on synthetic waveforms with known answers."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.trimchange import code_change
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 30.5e-6
CONVERSION = 18 * PERIOD
SHIFT = 2 * CONVERSION
CHANGE = 99.3 * PERIOD
RESULT = 126.5 * PERIOD


def synthetic(glitch=0.0, ripple=0.8e-3, at=113.0, ready_from=37.0):
    """OUT with a droop of ripple a conversion, a glitch at period at, and READY high from ready_from."""
    time = np.arange(0, 128 * PERIOD, PERIOD / 50)
    held = 0.600 - ripple * ((time - 17.5 * PERIOD) % CONVERSION) / CONVERSION
    bump = glitch * (np.abs(time - at * PERIOD) < 0.2 * PERIOD)
    ready = np.where(time > ready_from * PERIOD, VDD, 0.0)
    return time, held + bump, ready


def figures(time, out, ready):
    return [value * 1e3 for value in code_change(time, out, ready, VDD, CHANGE, RESULT, SHIFT)]


def test_no_change_reads_zero():
    print("a ripple that repeats every conversion gives no trim-change figure")
    ripple, glitch, alone = figures(*synthetic())
    assert ripple == pytest.approx(0.8, abs=0.01)
    assert glitch == pytest.approx(0.8, abs=0.01)
    assert alone == pytest.approx(0.0, abs=0.01)


def test_glitch_inside_the_ripple_is_seen():
    print("a 0.5 mV glitch inside a 0.8 mV ripple adds nothing to the peak-to-peak, but is read alone")
    ripple, glitch, alone = figures(*synthetic(glitch=0.5e-3, at=103.0))
    assert glitch - ripple == pytest.approx(0.0, abs=0.02)
    assert alone == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("size", [1.0e-3, 2.0e-3, -1.0e-3])
def test_glitch_size_and_sign(size):
    print(f"a glitch of {size * 1e3:+.1f} mV reads as its magnitude")
    assert figures(*synthetic(glitch=size))[2] == pytest.approx(abs(size) * 1e3, abs=0.01)


@pytest.mark.parametrize("at, expected", [(103.0, 0.5), (124.0, 0.5), (70.0, 0.5), (96.0, 0.0), (50.0, 0.0)])
def test_glitch_position(at, expected):
    print(f"a 0.5 mV glitch at period {at} counts {expected} mV: once in either window, never outside them")
    assert figures(*synthetic(glitch=0.5e-3, at=at))[2] == pytest.approx(expected, abs=0.01)


def test_overlapping_windows_fail():
    print("a quiet window that overlaps the window with the change must fail")
    time, out, ready = synthetic()
    with pytest.raises(MeasureError, match="overlaps"):
        code_change(time, out, ready, VDD, CHANGE, RESULT, CONVERSION)


def test_ready_low_fails():
    print("READY low inside the windows must fail")
    with pytest.raises(MeasureError, match="READY"):
        figures(*synthetic(ready_from=70.0))
    with pytest.raises(MeasureError, match="READY"):
        figures(*synthetic(ready_from=110.0))


def test_short_run_fails():
    print("a run that ends before the new code's result must fail")
    time, out, ready = synthetic()
    keep = time < 120 * PERIOD
    with pytest.raises(MeasureError):
        figures(time[keep], out[keep], ready[keep])


def write(path, time, out, ready):
    rows = np.column_stack([time, out, time, ready])
    np.savetxt(path, rows)
    return str(path)


def test_command_line(tmp_path):
    print("the module prints three figures and fails on a missing or garbled file")
    path = write(tmp_path / "codes_change.dat", *synthetic(glitch=0.3e-3))
    arguments = ["--vdd", "1.8", "--period", str(PERIOD), "--change", "99.3", "--result", "126.5", "--shift", "36"]
    result = subprocess.run([sys.executable, "-m", "measure.trimchange", path] + arguments,
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["trim_change_mv"]) == pytest.approx(0.3, abs=0.01)
    for bad in (str(tmp_path / "none.dat"), str(tmp_path / "bad.dat")):
        (tmp_path / "bad.dat").write_text("0 1 2\n1 oops 3\n")
        result = subprocess.run([sys.executable, "-m", "measure.trimchange", bad] + arguments,
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode != 0
