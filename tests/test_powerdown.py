"""Tests of the power-down figures and their entry checks on a synthetic run."""

import numpy as np
import pytest

from measure.latchcheck import BITS
from measure.powerdown import powerdown_figures
from measure.waveform import MeasureError

VDD = 1.98
PERIOD = 30.5e-6


def synthetic(pd_rises=(33.3, 68.3), reset_at=123.7, powers_down=True, idd=0.5e-9):
    """Wake-ups with conversions from periods 19, 52 and 106, PD taken at the edges after pd_rises,
    RST_N falling at reset_at inside the hold of period 123, and idd in power-down."""
    time = np.arange(0, 126 * PERIOD, PERIOD / 100)
    number = np.floor(time / PERIOD)
    phase = (time / PERIOD) % 1.0
    level = lambda mask: np.where(mask, VDD, 0.0)
    pd = (time < 3.3 * PERIOD) | ((time > pd_rises[0] * PERIOD) & (time < 36.3 * PERIOD)) | \
        ((time > pd_rises[1] * PERIOD) & (time < 90.3 * PERIOD))
    entries = [np.ceil(rise) for rise in pd_rises]
    smp = ((number >= 19) & (number < entries[0])) | ((number >= 52) & (number < min(entries[1], 68))) | \
        ((number >= 106) & (number < 122))
    pdq = (number < 4) | ((number >= entries[0] + 1) & (number < 37)) | ((number >= entries[1] + 1) & (number < 91))
    if powers_down:
        pdq = pdq | (time > reset_at * PERIOD + 20e-9)
    else:
        pdq = number < 4
    hold = (number == 123) & (phase > 0.55) & (time < reset_at * PERIOD)
    vz = (number >= 122) & (time < reset_at * PERIOD) & ~((number == 122) & (phase < 0.05))
    lat = (number == 106) & (phase > 0.3) & (phase < 0.45)
    latch = {"vdd": np.full_like(time, VDD), "clk": level(phase < 0.5), "lat": level(lat), "hold": level(hold),
             "vz": level(vz)}
    for bit in range(BITS):
        latch[f"b{bit}"] = np.full_like(time, VDD if bit == 8 else 0.0)
        latch[f"tq{bit}"] = latch[f"b{bit}"].copy()
    sum_node = np.where((number >= 34) & (number < 35), -0.02, 0.0)
    signal = {"idd": np.where(pdq, -idd, -3e-6), "out": np.where(pdq, 0.0, 0.6), "ready": np.zeros_like(time),
              "sum": sum_node, "pd": level(pd), "rst_n": level((time > 1.2 * PERIOD) & (time < reset_at * PERIOD)),
              "smp_en": level(smp), "vcmz_en": level(vz), "hold_en": level(number == 123), "pdq": level(pdq)}
    return time, signal, latch


def test_entries_land_and_figures():
    print("entries in periods 15 and 17 and RST_N in the hold give the figures")
    figures = powerdown_figures(*synthetic(), PERIOD)
    assert figures["entry_15_period"] == 15
    assert figures["entry_17_period"] == 17
    assert figures["idd_na"] == pytest.approx(0.5, rel=1e-6)
    assert figures["sum_min_v"] == pytest.approx(-0.02)
    print("twice the current reads twice")
    assert powerdown_figures(*synthetic(idd=1e-9), PERIOD)["idd_na"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("rises", [(32.3, 68.3), (33.3, 67.3), (34.3, 68.3)])
def test_entry_in_another_period_fails(rises):
    print(f"PD rising at periods {rises} lands its entry in another period")
    with pytest.raises(MeasureError, match="taken in period"):
        powerdown_figures(*synthetic(pd_rises=rises), PERIOD)


def test_reset_outside_the_hold_fails():
    print("RST_N falling after the hold opened gives no figure")
    time, signal, latch = synthetic()
    signal["rst_n"] = np.where((time > 1.2 * PERIOD) & (time < 124.2 * PERIOD), VDD, 0.0)
    with pytest.raises(MeasureError, match="hold open"):
        powerdown_figures(time, signal, latch, PERIOD)


def test_no_power_down_fails():
    print("a macro that never powers down gives no figure")
    with pytest.raises(MeasureError, match="power down"):
        powerdown_figures(*synthetic(powers_down=False), PERIOD)


def test_garbled_file_fails(tmp_path):
    print("a file with a missing column fails")
    from measure.powerdown import main
    bad = tmp_path / "powerdown.dat"
    bad.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(MeasureError):
        main([str(bad), "--latch", str(bad)])
