"""Tests of the wake-up figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from measure.wake import NAMES, wake_figures
from measure.waveform import MeasureError, crossings, read_wrdata, settle_time

VDD = 1.8
PERIOD = 30.5e-6


def synthetic(ready_cycle=33, conversions=4, out_first=0.598, out_final=0.600, droop=0.0, idd=2.5e-6,
              hold_step=0.0, y_peak=0.20, trip_current_gate=0.38):
    """A wake-up with PD released at 3.3 periods and READY at the given cycle.

    Each hold after READY moves OUT by hold_step, the sensor node peaks at y_peak once a
    period, and the injector replica passes 1 nA at trip_current_gate on its gate ramp.
    """
    conv = 18
    time = np.arange(0, (3.3 + 1 + 15 + conv * conversions + 1) * PERIOD, PERIOD / 200)
    phase = (time / PERIOD) % 1
    clk = np.where(phase < 0.5, VDD, 0.0)
    release = 3.3 * PERIOD
    pd = np.where(time < release, VDD, 0.0)
    edge0 = 4 * PERIOD
    t_edge = edge0 + ready_cycle * PERIOD
    t_ready = t_edge + 5e-9
    ready = np.where(time > t_ready, VDD, 0.0)
    out = np.where(time > t_ready - PERIOD / 2, out_first, 0.0)
    out = np.where(time > t_ready + (conv - 0.5) * PERIOD, out_final, out)
    out = out - droop * ((time - t_ready) % (conv * PERIOD)) / (conv * PERIOD) * (time > t_ready)

    # OTA settling inside each later hold: OUT falls by hold_step over the low half
    since = (time - t_edge) % (conv * PERIOD)
    in_hold = (since > (conv - 0.5) * PERIOD) & (time > t_edge + PERIOD)
    out = out + np.where(in_hold, hold_step * (1 - (since - (conv - 0.5) * PERIOD) / (0.5 * PERIOD)), 0.0)

    y = np.where(phase < 0.1, y_peak, 0.01)
    gate = time / time[-1] * 0.8
    inj = 1e-9 * np.exp((gate - trip_current_gate) / 0.04)
    signal = {"out": out, "ready": ready, "clk": clk, "pd": pd, "idd": np.full_like(time, -idd),
              "sum": np.full_like(time, 0.3) - 0.05 * (np.abs(time - 50 * PERIOD) < PERIOD),
              "y": y, "vcore": np.full_like(time, 0.76), "inj": inj, "inj_gate": gate}
    return time, signal


def test_ready_cycle_counted_from_sampling_edge():
    print("READY at cycle 33 and at 40")
    assert wake_figures(*synthetic(33), VDD)["cycles"] == 33
    assert wake_figures(*synthetic(40), VDD)["cycles"] == 40


def test_settled_output_and_error():
    print("first result 0.598 V, settled 0.600 V")
    figures = wake_figures(*synthetic(out_first=0.598, out_final=0.600), VDD)
    assert figures["vout_v"] == pytest.approx(0.600, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(0.2 / 0.6, rel=1e-3)
    print("the error takes its magnitude when the first result is high")
    figures = wake_figures(*synthetic(out_first=0.602, out_final=0.600), VDD)
    assert figures["error_pct"] == pytest.approx(0.2 / 0.6, rel=1e-3)


def test_ripple_from_droop():
    print("0.4 mV of droop a conversion")
    figures = wake_figures(*synthetic(droop=0.4e-3), VDD)
    assert figures["ripple_mv"] == pytest.approx(0.4, rel=0.02)


def test_current_and_summing_node():
    print("2.5 uA drawn, SUM dips to 0.25 V")
    figures = wake_figures(*synthetic(idd=2.5e-6), VDD)
    assert figures["idd_ua"] == pytest.approx(2.5, rel=1e-6)
    assert figures["sum_min_v"] == pytest.approx(0.25, abs=1e-9)


def test_hold_movement():
    print("OUT moves by 0.5 mV in each hold, then by -0.8 mV")
    figures = wake_figures(*synthetic(hold_step=0.5e-3), VDD)
    assert figures["holds"] == 3
    # The first 2 us and the last 0.2 us of the 15.25 us hold are left out
    assert figures["hold_move_mv"] == pytest.approx(0.5 * (15.25 - 2.2) / 15.25, rel=0.02)
    figures = wake_figures(*synthetic(hold_step=-0.8e-3), VDD)
    assert figures["hold_move_mv"] == pytest.approx(0.8 * (15.25 - 2.2) / 15.25, rel=0.02)
    print("a still output gives no movement")
    assert wake_figures(*synthetic(), VDD)["hold_move_mv"] == pytest.approx(0.0, abs=1e-9)


def test_sensor_margin():
    print("sensor node at 0.20 V, injector at 1 nA from 0.38 V")
    figures = wake_figures(*synthetic(y_peak=0.20, trip_current_gate=0.38), VDD)
    assert figures["sensor_y_v"] == pytest.approx(0.20, abs=1e-9)
    assert figures["sensor_trip_v"] == pytest.approx(0.38, abs=2e-3)
    assert figures["sensor_margin_v"] == pytest.approx(0.18, abs=2e-3)
    print("a sensor node above the trip level gives a negative margin")
    figures = wake_figures(*synthetic(y_peak=0.45, trip_current_gate=0.30), VDD)
    assert figures["sensor_margin_v"] == pytest.approx(-0.15, abs=2e-3)


def test_injector_that_never_conducts_fails():
    print("an injector replica that stays below 1 nA")
    time, signal = synthetic()
    signal["inj"] = np.full_like(time, 1e-12)
    with pytest.raises(MeasureError):
        wake_figures(time, signal, VDD)


def test_summing_node_counts_from_release():
    print("a dip to -0.6 V before PD release is left out, one after it is not")
    time, signal = synthetic()
    signal["sum"] = np.where(time < 2 * PERIOD, -0.6, signal["sum"])
    assert wake_figures(time, signal, VDD)["sum_min_v"] == pytest.approx(0.25, abs=1e-9)
    signal["sum"] = np.where((time > 5 * PERIOD) & (time < 6 * PERIOD), -0.3, signal["sum"])
    assert wake_figures(time, signal, VDD)["sum_min_v"] == pytest.approx(-0.3, abs=1e-9)


def test_no_ready_fails():
    print("READY never rises")
    time, signal = synthetic()
    signal["ready"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        wake_figures(time, signal, VDD)


def test_short_run_fails():
    print("a run that ends after one conversion")
    with pytest.raises(MeasureError):
        wake_figures(*synthetic(conversions=1), VDD)


def test_crossing_direction():
    print("a rising and a falling crossing of a triangle")
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_settle_time_of_exponential():
    print("an exponential of 10 us settles to 0.1% in 69 us")
    time = np.linspace(0, 200e-6, 20001)
    value = 1 - np.exp(-time / 10e-6)
    assert settle_time(time, value, 1.0, 1e-3, 0.0) == pytest.approx(10e-6 * np.log(1000), rel=1e-3)
    with pytest.raises(MeasureError):
        settle_time(time, value, 2.0, 1e-3, 0.0)


def test_missing_and_garbled_files(tmp_path):
    print("a missing file, a garbled one and one with too few columns")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat", NAMES)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 x 2\n1 2 3 4\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["a", "b"])
    narrow = tmp_path / "narrow.dat"
    narrow.write_text("0 1\n1 2\n")
    with pytest.raises(MeasureError):
        read_wrdata(narrow, ["a", "b"])
