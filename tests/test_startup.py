"""Tests of the start-up figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from measure.startup import startup_figures
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 30.5e-6
SLOW = 1.5e-3


def supply_of(time, slow=SLOW):
    """Up to 6 periods, 0 V to 9 and a 50 us ramp, a dip at 25, 0 V at 43 to 44 and a slow ramp."""
    supply = np.full_like(time, VDD)
    supply = np.where((time > 6 * PERIOD) & (time < 9 * PERIOD), 0.0, supply)
    ramp = (time >= 9 * PERIOD) & (time < 9 * PERIOD + 50e-6)
    supply = np.where(ramp, (time - 9 * PERIOD) / 50e-6 * VDD, supply)
    supply = np.where((time > 25 * PERIOD) & (time < 26 * PERIOD), 0.0, supply)
    ramp = (time >= 26 * PERIOD) & (time < 26 * PERIOD + 50e-6)
    supply = np.where(ramp, (time - 26 * PERIOD) / 50e-6 * VDD, supply)
    supply = np.where((time > 43 * PERIOD) & (time < 44 * PERIOD), 0.0, supply)
    ramp = (time >= 44 * PERIOD) & (time < 44 * PERIOD + slow)
    return np.where(ramp, (time - 44 * PERIOD) / slow * VDD, supply)


def synthetic(tau_ramp=20e-6, tau_dip=40e-6, tau_slow=5e-6, tau_release=10e-6, stuck=False, kick=0.0):
    """Each supply event and the PD release (109 to 113.3 periods) followed by an exponential.

    kick lowers the core by that many volts while CLK is high, as the Cs load does.
    """
    time = np.arange(0, 129 * PERIOD, PERIOD / 400)
    supply = supply_of(time)
    clk = np.where((time / PERIOD) % 1 < 0.5, supply, 0.0)
    pd = np.where((time > 109 * PERIOD) & (time < 113.3 * PERIOD), VDD, 0.0)
    slow_end = 44 * PERIOD + SLOW * 0.99
    vcore = np.zeros_like(time)
    for start, stop, tau in ((9 * PERIOD + 25e-6, 25 * PERIOD, tau_ramp), (26 * PERIOD + 25e-6, 43 * PERIOD, tau_dip),
                             (slow_end, 109 * PERIOD, tau_slow), (113.3 * PERIOD, 130 * PERIOD, tau_release)):
        part = (time >= start) & (time < stop)
        vcore[part] = 0.75 * (1 - np.exp(-(time[part] - start) / tau))
    # The core follows the slow ramp from 1.2 V before it ends
    rising = (time > 44 * PERIOD) & (time < slow_end) & (supply > 1.2)
    vcore[rising] = 0.75 * (supply[rising] - 1.2) / (0.99 * VDD - 1.2)
    if stuck:
        vcore[time > 26 * PERIOD] = 0.0
    vcore = vcore - np.where(clk > VDD / 2, kick, 0.0)
    y = np.where(time > 44 * PERIOD, 0.5, 0.0)
    return time, {"vcore": vcore, "clk": clk, "supply": supply, "pd": pd, "y": y}


def test_worst_event_is_reported():
    print("dip recovery of 40 us is the slowest")
    figures = startup_figures(*synthetic(), VDD)
    assert figures["settle_us"] == figures["settle_dip_us"]
    # 40 us * ln(1000) = 276 us, rounded up to the next sampling instant
    assert 276 <= figures["settle_dip_us"] <= 276 + PERIOD * 1e6 + 1
    print("release slowest when its time constant is largest")
    figures = startup_figures(*synthetic(tau_dip=5e-6, tau_release=30e-6), VDD)
    assert figures["settle_us"] == figures["settle_release_us"]
    print("slow ramp slowest when its time constant is largest")
    figures = startup_figures(*synthetic(tau_dip=5e-6, tau_slow=35e-6), VDD)
    assert figures["settle_us"] == figures["settle_slow_ramp_us"]


def test_late_settling_gives_a_figure():
    print("a dip that settles in 380 us still gives a figure")
    figures = startup_figures(*synthetic(tau_dip=55e-6), VDD)
    # The final level is the mean of the window's last three samples, 0.015% short of the
    # asymptote here, which brings the band about 8 us earlier
    assert 370 <= figures["settle_dip_us"] <= 380 + PERIOD * 1e6 + 1


def test_factor_of_two():
    print("doubling the time constant doubles the settling time within two periods")
    one = startup_figures(*synthetic(tau_release=20e-6, tau_dip=2e-6, tau_ramp=2e-6), VDD)["settle_release_us"]
    two = startup_figures(*synthetic(tau_release=40e-6, tau_dip=2e-6, tau_ramp=2e-6), VDD)["settle_release_us"]
    assert two == pytest.approx(2 * one, abs=2 * PERIOD * 1e6)


def test_slow_ramp_supply_at_core_start():
    print("the core reaches 90% of its level at 1.2 V + 0.9 of the rest of the ramp")
    figures = startup_figures(*synthetic(), VDD)
    expected = 1.2 + 0.9 * (0.99 * VDD - 1.2)
    assert figures["slow_ramp_core_on_supply_v"] == pytest.approx(expected, abs=0.01)
    assert figures["slow_ramp_y_max_v"] == pytest.approx(0.5)


def test_kick_residue():
    print("a 1 mV load step in the high half is the residue, and not a late settling")
    clean = startup_figures(*synthetic(), VDD)
    figures = startup_figures(*synthetic(kick=1e-3), VDD)
    assert figures["kick_residue_mv"] == pytest.approx(1.0, abs=0.01)
    assert clean["kick_residue_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(clean["settle_us"])
    print("2 mV gives twice the residue")
    assert startup_figures(*synthetic(kick=2e-3), VDD)["kick_residue_mv"] == pytest.approx(2.0, abs=0.01)


def test_core_stuck_at_zero_fails():
    print("a core that stays at zero after the dip")
    with pytest.raises(MeasureError):
        startup_figures(*synthetic(stuck=True), VDD)


def test_missing_event_fails():
    print("a run without the slow ramp")
    time, signal = synthetic()
    signal["supply"] = np.where(time > 43 * PERIOD, VDD, signal["supply"])
    with pytest.raises(MeasureError):
        startup_figures(time, signal, VDD)


def test_garbled_file_fails(tmp_path):
    print("a file with a missing column")
    from measure.startup import main
    bad = tmp_path / "startup.dat"
    bad.write_text("0 1 0 1 0 1 0 1\n1 1 1 1 1 1 1 1\n")
    with pytest.raises(MeasureError):
        main([str(bad), "--vdd", "1.8"])
