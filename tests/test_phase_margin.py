# Tests of measure.phase_margin

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.phase_margin import MeasureError, main, margin, read_loop

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(-1, 8, 361)


def one_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def two_pole(gain, pole1, pole2):
    return gain / ((1 + 1j * FREQUENCY / pole1) * (1 + 1j * FREQUENCY / pole2))


def two_pole_answer(gain, pole1, pole2):
    # Solve |T| = 1 for the squared frequency
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - np.degrees(np.arctan(crossover / pole1) + np.arctan(crossover / pole2))
    return phase_margin, crossover


def write_loop(path, loop, frequency=FREQUENCY):
    lines = [" frequency       loop            loop"]
    lines += [f" {f:.8e}  {z.real:.8e}  {z.imag:.8e}" for f, z in zip(frequency, loop)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_one_pole():
    print("one pole, gain 1000 at 100 Hz: margin 90.06 deg at 100 kHz")
    phase_margin, crossover, gain = margin(FREQUENCY, one_pole(1000, 100))
    assert phase_margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000**2 - 1))), abs=0.05)
    assert crossover == pytest.approx(100 * np.sqrt(1000**2 - 1), rel=0.005)
    assert gain == pytest.approx(60.0, abs=0.01)


def test_two_pole():
    print("two poles at 100 Hz and 200 kHz, gain 1000: margin against the closed form")
    expected_margin, expected_crossover = two_pole_answer(1000, 100, 200e3)
    phase_margin, crossover, _ = margin(FREQUENCY, two_pole(1000, 100, 200e3))
    assert phase_margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_factor_of_two_in_gain():
    print("doubling the gain of the two-pole loop must cost more than 8 deg")
    low, _ = two_pole_answer(2000, 100, 200e3)
    high, _ = two_pole_answer(1000, 100, 200e3)
    assert high - low > 8
    assert margin(FREQUENCY, two_pole(2000, 100, 200e3))[0] == pytest.approx(low, abs=0.3)
    assert margin(FREQUENCY, two_pole(1000, 100, 200e3))[0] == pytest.approx(high, abs=0.3)


def test_file_round_trip(tmp_path):
    print("a written loop gain reads back unchanged")
    path = write_loop(tmp_path / "ota_r0.dat", two_pole(1000, 100, 200e3))
    frequency, loop = read_loop(path)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(loop, two_pole(1000, 100, 200e3), rtol=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_least_stable_in_either_order(tmp_path, capsys, order):
    print(f"the smaller margin wins with the files in order {order:+d}")
    stable = write_loop(tmp_path / "ota_r0.dat", two_pole(1000, 100, 200e3))
    ringing = write_loop(tmp_path / "ota_h511.dat", two_pole(2000, 100, 200e3))
    assert main([stable, ringing][::order]) == 0
    output = capsys.readouterr().out
    expected, crossover = two_pole_answer(2000, 100, 200e3)
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["pm_deg"]) == pytest.approx(expected, abs=0.3)
    assert float(figures["gbw_khz"]) == pytest.approx(crossover / 1e3, rel=0.01)
    assert f"least stable: {ringing}" in output


def test_positive_feedback_fails():
    print("a loop gain of the wrong sign must fail")
    with pytest.raises(MeasureError, match="not negative feedback"):
        margin(FREQUENCY, -two_pole(1000, 100, 200e3))


@pytest.mark.parametrize("loop", [
    np.full(FREQUENCY.shape, 1000 + 0j),
    one_pole(0.5, 100),
])
def test_no_unity_crossing_fails(tmp_path, loop):
    print("a loop gain that never crosses unity must fail")
    path = write_loop(tmp_path / "ota_flat.dat", loop)
    with pytest.raises(MeasureError):
        margin(*read_loop(path))
    assert main([path]) != 0


def test_missing_file_fails(tmp_path):
    print("a missing file, or no file at all, must fail")
    good = write_loop(tmp_path / "ota_r0.dat", two_pole(1000, 100, 200e3))
    assert main([good, str(tmp_path / "ota_h0.dat")]) != 0
    assert main([]) != 0


@pytest.mark.parametrize("text", [
    "",
    " frequency loop loop\n",
    " frequency loop loop\n 1.0 2.0 0.0\n 10.0 oops 0.0\n",
    " frequency loop loop\n 1.0 2.0 0.0\n 10.0 2.0\n",
    " frequency loop loop\n 10.0 2.0 0.0\n 1.0 2.0 0.0\n",
    " frequency loop loop\n 1.0 nan 0.0\n 10.0 2.0 0.0\n",
])
def test_garbled_file_fails(tmp_path, text):
    print(f"a garbled file must fail: {text!r}")
    path = tmp_path / "ota_bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_loop(str(path))
    assert main([str(path)]) != 0


def test_command_line(tmp_path):
    print("the module runs from the command line and fails on a missing file")
    path = write_loop(tmp_path / "ota_r0.dat", two_pole(1000, 100, 200e3))
    result = subprocess.run([sys.executable, "-m", "measure.phase_margin", path],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "pm_deg = " in result.stdout
    result = subprocess.run([sys.executable, "-m", "measure.phase_margin", str(tmp_path / "none.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.dat" in result.stderr
