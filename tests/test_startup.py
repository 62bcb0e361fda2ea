"""Tests of the start-up figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from measure.startup import startup_figures
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 30.5e-6


def synthetic(tau_ramp=20e-6, tau_dip=40e-6, tau_release=10e-6, stuck=False):
    """Supply ramp at 5 periods, dip at 16 to 17, PD from 30 to 34.3, each followed by an exponential."""
    time = np.arange(0, 50 * PERIOD, PERIOD / 100)
    clk = np.where((time / PERIOD) % 1 < 0.5, VDD, 0.0)
    supply = np.clip((time - 5 * PERIOD) / 50e-6, 0, 1) * VDD
    supply = np.where((time > 16 * PERIOD) & (time < 17 * PERIOD), 0.0, supply)
    pd = np.where((time > 30 * PERIOD) & (time < 34.3 * PERIOD), VDD, 0.0)
    vcore = np.zeros_like(time)
    for start, stop, tau in ((5 * PERIOD + 25e-6, 16 * PERIOD, tau_ramp), (17 * PERIOD, 30 * PERIOD, tau_dip),
                             (34.3 * PERIOD, 51 * PERIOD, tau_release)):
        part = (time >= start) & (time < stop)
        vcore[part] = 0.75 * (1 - np.exp(-(time[part] - start) / tau))
    if stuck:
        vcore[time > 17 * PERIOD] = 0.0
    return time, {"vcore": vcore, "clk": clk, "supply": supply, "pd": pd}


def test_worst_event_is_reported():
    print("dip recovery of 40 us is the slowest")
    figures = startup_figures(*synthetic(), VDD)
    assert figures["settle_us"] == figures["settle_dip_us"]
    # 40 us * ln(1000) = 276 us, rounded up to the next sampling instant
    assert 276 <= figures["settle_dip_us"] <= 276 + PERIOD * 1e6 + 1
    print("release slowest when its time constant is largest")
    figures = startup_figures(*synthetic(tau_dip=5e-6, tau_release=30e-6), VDD)
    assert figures["settle_us"] == figures["settle_release_us"]


def test_factor_of_two():
    print("doubling the time constant doubles the settling time within two periods")
    one = startup_figures(*synthetic(tau_release=20e-6, tau_dip=2e-6, tau_ramp=2e-6), VDD)["settle_release_us"]
    two = startup_figures(*synthetic(tau_release=40e-6, tau_dip=2e-6, tau_ramp=2e-6), VDD)["settle_release_us"]
    assert two == pytest.approx(2 * one, abs=2 * PERIOD * 1e6)


def test_core_stuck_at_zero_fails():
    print("a core that stays at zero after the dip")
    with pytest.raises(MeasureError):
        startup_figures(*synthetic(stuck=True), VDD)


def test_missing_event_fails():
    print("a run without a dip")
    time, signal = synthetic()
    signal["supply"] = np.clip((time - 5 * PERIOD) / 50e-6, 0, 1) * VDD
    with pytest.raises(MeasureError):
        startup_figures(time, signal, VDD)
