"""Tests of the trim range, step, carry and code-change figures on a synthetic run."""

import numpy as np
import pytest

from measure.codes import HOLD_CODES, codes_figures
from measure.waveform import MeasureError
from test_latchcheck import PERIOD, VDD, record

MID = 0.600
LOW = 0.5328


def level(code):
    """OUT at a code, with 1/OUT a straight line in the code."""
    slope = (1 / LOW - 1 / MID) / 256
    return 1 / (1 / MID + slope * (256 - code))


def synthetic(codes=HOLD_CODES, levels=None, ready_drop=None, glitch=0.0, first_511=None):
    """Conversions from period 19 at the given codes; OUT takes each level when its hold opens,
    and first_511 is the level of the first conversion at 511."""
    time, latch = record(codes=codes, extra=1, first_start=19)
    levels = levels or {}
    out = np.full_like(time, level(0))
    for index, code in enumerate(codes):
        opens = (19 + 18 * index + 17.98) * PERIOD
        out[time > opens] = levels.get(code, level(code))
        if index == 4 and first_511 is not None:
            out[time > opens] = first_511
    out += glitch * ((time > 95 * PERIOD) & (time < 95.2 * PERIOD))
    ready = np.where(time > 37 * PERIOD, VDD, 0.0)
    if ready_drop is not None:
        ready[(time > ready_drop * PERIOD) & (time < (ready_drop + 0.5) * PERIOD)] = 0.0
    sum_node = np.where((time > 20 * PERIOD) & (time < 21 * PERIOD), -0.08, 0.0)
    sum_node[(time > 100 * PERIOD) & (time < 101 * PERIOD)] = -0.05
    return time, {"out": out, "ready": ready, "sum": sum_node, "supply": np.full_like(time, VDD)}, latch


def test_known_range_step_and_carry():
    print("a straight 1/OUT line gives its range, a mean step and a carry of one step")
    figures = codes_figures(*synthetic(), PERIOD)
    assert figures["out256_v"] == pytest.approx(MID)
    assert figures["ratio0"] == pytest.approx(LOW / MID)
    assert figures["range_mv"] == pytest.approx(600 * (level(511) - LOW) / MID)
    assert figures["step_mv"] == pytest.approx(600 * (MID / level(255) - 1), rel=1e-6)
    assert figures["carry_steps"] == pytest.approx(1.0, abs=0.02)
    assert figures["sum_min_0_v"] == pytest.approx(-0.08)
    assert figures["sum_min_511_v"] == pytest.approx(-0.05)
    assert figures["trim_change_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("read_as, steps", [(254, 2.0), (256, 0.0), (253, 3.0)])
def test_carry_of_a_stuck_or_lost_bit(read_as, steps):
    print(f"code 255 converting at the level of {read_as} reads as a carry of {steps} steps")
    figures = codes_figures(*synthetic(levels={255: level(read_as)}), PERIOD)
    assert figures["carry_steps"] == pytest.approx(steps, abs=0.05)


def test_glitch_after_the_change_is_read():
    print("a 0.4 mV glitch after the code change reads as the trim-change figure")
    figures = codes_figures(*synthetic(glitch=0.4e-3), PERIOD)
    assert figures["trim_change_mv"] == pytest.approx(0.4, abs=0.01)


def test_out_short_of_the_new_code_fails():
    print("OUT at code 511 2% off the level that codes 0 and 256 predict gives no figure")
    with pytest.raises(MeasureError, match="predict"):
        codes_figures(*synthetic(levels={511: 0.98 * level(511)}), PERIOD)


def test_code_that_never_landed_fails():
    print("a conversion at another code than the stimulus asks for gives no figure")
    with pytest.raises(MeasureError, match="stimulus asks"):
        codes_figures(*synthetic(codes=[0, 0, 0, 0, 511, 511, 256, 256, 256]), PERIOD)


@pytest.mark.parametrize("share, fails", [(0.995, False), (0.98, True), (1.02, True)])
def test_first_result_after_the_move(share, fails):
    print(f"the first result at 511 at {share} of its level {'gives no figure' if fails else 'is read'}")
    run = synthetic(first_511=share * level(511))
    if fails:
        with pytest.raises(MeasureError, match="first result"):
            codes_figures(*run, PERIOD)
    else:
        assert codes_figures(*run, PERIOD)["first_511_error_pct"] == pytest.approx((share - 1) * 100, rel=1e-3)


def test_ready_falling_fails():
    print("READY falling after the first result gives no figure")
    with pytest.raises(MeasureError, match="READY"):
        codes_figures(*synthetic(ready_drop=120), PERIOD)
