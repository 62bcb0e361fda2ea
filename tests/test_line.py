"""Tests of the line-regulation figure and its stimulus checks on synthetic runs."""

import numpy as np
import pytest

from measure.line import line_figures
from measure.waveform import MeasureError
from test_latchcheck import PERIOD, record


def supply(time, step=40.5, end=1.98):
    """1.62 V, ramped to end over 100 us from period step."""
    ramp = np.clip((time - step * PERIOD) / 100e-6, 0, 1)
    return 1.62 + (end - 1.62) * ramp


def synthetic(regulation=1e-3, codes=(256,) * 4, end=1.98, hold_missing=False, ready_drop=None):
    """Conversions from periods 1, 19, 37 and 55; OUT moves by regulation * 0.36 V at the hold of period 72."""
    time, latch = record(codes=codes, vdd=lambda t: supply(t, end=end), extra=6)
    vdd = latch["vdd"]
    hold_end = 72.98 * PERIOD
    out = np.where(time > hold_end, 0.600 + regulation * 0.36, 0.600)
    ready = np.where(time > 37 * PERIOD, vdd, 0.0)
    if ready_drop is not None:
        ready[(time > ready_drop * PERIOD) & (time < (ready_drop + 0.5) * PERIOD)] = 0.0
    if hold_missing:
        latch["hold"][time > 60 * PERIOD] = 0.0
    return time, {"out": out, "ready": ready, "supply": vdd}, latch


@pytest.mark.parametrize("regulation", [1e-3, 3e-3, -2e-3])
def test_known_regulation(regulation):
    print(f"OUT moving by {regulation * 360:.3f} mV over 0.36 V reads {abs(regulation) * 1e3:.1f} mV/V")
    figures = line_figures(*synthetic(regulation), PERIOD)
    assert figures["reg_mv_per_v"] == pytest.approx(abs(regulation) * 1e3, rel=1e-3)
    assert figures["vdd_low_v"] == pytest.approx(1.62)
    assert figures["vdd_high_v"] == pytest.approx(1.98)


def test_missed_hold_fails():
    print("a run whose conversion at 1.98 V never closes its hold gives no figure")
    with pytest.raises(MeasureError, match="no conversion started at 1.98 V"):
        line_figures(*synthetic(hold_missing=True), PERIOD)


def test_ready_falling_fails():
    print("READY falling between the windows gives no figure")
    with pytest.raises(MeasureError, match="READY"):
        line_figures(*synthetic(ready_drop=60), PERIOD)


def test_wrong_code_fails():
    print("a conversion at another code gives no figure")
    with pytest.raises(MeasureError, match="codes"):
        line_figures(*synthetic(codes=(256, 256, 256, 0)), PERIOD)


def test_supply_short_of_its_step_fails():
    print("a supply that stops at 1.90 V gives no figure")
    with pytest.raises(MeasureError, match="supply"):
        line_figures(*synthetic(end=1.90), PERIOD)


def test_garbled_file_fails(tmp_path):
    print("a file with a missing column fails")
    from measure.line import main
    bad = tmp_path / "line.dat"
    bad.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(MeasureError):
        main([str(bad), "--latch", str(bad)])
