"""Tests of the start-up figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from measure.startup import startup_figures
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 30.5e-6
RAMP = 50e-6
SLOW = 1.5e-3
LEVEL = 0.75


def ramp_supply(time, events):
    """VDD, falling to 0 V at each (fall, rise, length) and ramping back over length from rise."""
    supply = np.full_like(time, VDD)
    for fall, rise, length in events:
        supply = np.where((time > fall) & (time < rise), 0.0, supply)
        up = (time >= rise) & (time < rise + length)
        supply = np.where(up, (time - rise) / length * VDD, supply)
    return supply


def settle(time, start, tau, level=LEVEL):
    return level * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def synthetic(tau_ramp=20e-6, tau_release=10e-6, tau_dip=40e-6, tau_slow=5e-6, tau_core_dip=8e-6, stuck=False,
              kick=0.0, dip_level=LEVEL, rst_n_held=True):
    """The macro's ramp (3 periods), PD pulse (31.3 to 35.3) and dip (51 to 52) with RST_N held to
    5.3 and from 50.3 to 54.3, and the core alone's slow ramp (from 2 periods) and dip (56 to 57),
    each followed by an exponential from RST_N's release, PD's release or the supply's rise.

    kick lowers the macro's core by that many volts while CLK is high, as the Cs load does.
    """
    time = np.arange(0, 72 * PERIOD, PERIOD / 400)
    supply = ramp_supply(time, [(PERIOD + 5e-6, 3 * PERIOD, RAMP), (51 * PERIOD + 5e-6, 52 * PERIOD, RAMP)])
    core_supply = ramp_supply(time, [(PERIOD + 5e-6, 2 * PERIOD, SLOW), (56 * PERIOD + 5e-6, 57 * PERIOD, RAMP)])
    clk = np.where((time / PERIOD) % 1 < 0.5, supply, 0.0)
    pd = np.where((time > 31.3 * PERIOD) & (time < 35.3 * PERIOD), supply, 0.0)
    held = (time < 5.3 * PERIOD) | ((time > 50.3 * PERIOD) & (time < 54.3 * PERIOD))
    if not rst_n_held:
        held = (time < 0.2 * PERIOD) | ((time > 50.3 * PERIOD) & (time < 51.5 * PERIOD))
    rst_n = np.where(held, 0.0, supply)

    vcore = np.zeros_like(time)
    for start, stop, tau, level in ((5.3 * PERIOD, 31.3 * PERIOD, tau_ramp, LEVEL),
                                    (35.3 * PERIOD, 50.3 * PERIOD, tau_release, LEVEL),
                                    (54.3 * PERIOD, 73 * PERIOD, tau_dip, dip_level)):
        part = (time >= start) & (time < stop)
        vcore[part] = settle(time[part], start, tau, level)
    if stuck:
        vcore[time > 52 * PERIOD] = 0.0
    vcore = vcore - np.where(clk > VDD / 2, kick, 0.0)

    # The core alone follows the slow ramp from 1.2 V before it ends
    slow_end = 2 * PERIOD + SLOW * 0.99
    core = np.zeros_like(time)
    rising = (time > 2 * PERIOD) & (time < slow_end) & (core_supply > 1.2)
    core[rising] = LEVEL * (core_supply[rising] - 1.2) / (0.99 * VDD - 1.2)
    part = (time >= slow_end) & (time < 56 * PERIOD + 5e-6)
    core[part] = LEVEL - (LEVEL - core[rising][-1]) * np.exp(-(time[part] - slow_end) / tau_slow)
    part = time >= 57 * PERIOD + RAMP / 2
    core[part] = settle(time[part], 57 * PERIOD + RAMP / 2, tau_core_dip)
    core_y = np.where((time > 2 * PERIOD) & (time < slow_end), 0.5, 0.0)
    return time, {"vcore": vcore, "clk": clk, "supply": supply, "pd": pd, "rst_n": rst_n, "y": core_y, "pdi": pd,
                  "core_supply": core_supply, "core_vcore": core, "core_y": core_y}


def test_worst_event_is_reported():
    print("dip recovery of 40 us is the slowest")
    figures = startup_figures(*synthetic(), VDD)
    assert figures["settle_us"] == figures["settle_dip_us"]
    # 40 us * ln(1000) = 276 us, rounded up to the next sampling instant
    assert 276 <= figures["settle_dip_us"] <= 276 + PERIOD * 1e6 + 1
    print("release slowest when its time constant is largest")
    figures = startup_figures(*synthetic(tau_dip=5e-6, tau_release=30e-6), VDD)
    assert figures["settle_us"] == figures["settle_release_us"]
    print("the core alone's dip slowest when its time constant is largest")
    figures = startup_figures(*synthetic(tau_dip=5e-6, tau_core_dip=35e-6), VDD)
    assert figures["settle_us"] == figures["settle_core_dip_us"]
    assert figures["settle_core_dip_us"] == pytest.approx(35 * np.log(1000), abs=2)


def test_late_settling_gives_a_figure():
    print("a dip that settles in 380 us still gives a figure")
    figures = startup_figures(*synthetic(tau_dip=55e-6), VDD)
    # The final level is the mean of the window's last three samples, a little short of the
    # asymptote, which brings the band a few microseconds earlier
    assert 360 <= figures["settle_dip_us"] <= 380 + PERIOD * 1e6 + 1


def test_factor_of_two():
    print("doubling the time constant doubles the settling time within two periods")
    one = startup_figures(*synthetic(tau_release=20e-6, tau_dip=2e-6, tau_ramp=2e-6), VDD)["settle_release_us"]
    two = startup_figures(*synthetic(tau_release=40e-6, tau_dip=2e-6, tau_ramp=2e-6), VDD)["settle_release_us"]
    assert two == pytest.approx(2 * one, abs=2 * PERIOD * 1e6)


def test_slow_ramp_supply_at_core_start():
    print("the core alone reaches 90% of its level at 1.2 V + 0.9 of the rest of the ramp")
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


@pytest.mark.parametrize("level, fails", [(0.70, True), (LEVEL * 1.002, True), (LEVEL * 0.998, True),
                                          (LEVEL * 1.0005, False)])
def test_final_level_against_release(level, fails):
    print(f"a dip that settles at {level:.4f} V against {LEVEL} V after PD release")
    if fails:
        with pytest.raises(MeasureError, match="against"):
            startup_figures(*synthetic(dip_level=level), VDD)
    else:
        startup_figures(*synthetic(dip_level=level), VDD)


def test_rst_n_not_held_fails():
    print("RST_N released before VDD is back in range is outside the conditions of use")
    with pytest.raises(MeasureError, match="RST_N"):
        startup_figures(*synthetic(rst_n_held=False), VDD)


def test_missing_event_fails():
    print("a run without the dip, and a core alone without its slow ramp")
    time, signal = synthetic()
    signal["supply"] = np.where(time > 40 * PERIOD, VDD, signal["supply"])
    with pytest.raises(MeasureError):
        startup_figures(time, signal, VDD)
    time, signal = synthetic()
    signal["core_supply"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        startup_figures(time, signal, VDD)


def test_garbled_file_fails(tmp_path):
    print("a file with a missing column")
    from measure.startup import main
    bad = tmp_path / "startup.dat"
    bad.write_text("0 1 0 1 0 1 0 1\n1 1 1 1 1 1 1 1\n")
    with pytest.raises(MeasureError):
        main([str(bad), "--core", str(bad), "--vdd", "1.8", "--latch", str(bad)])


def test_core_record_of_its_own():
    print("the core alone from a record of its own, on a grid unlike the macro's")
    time, signal = synthetic()
    shared = startup_figures(time, signal, VDD)
    core_time = np.linspace(time[0], time[-1], 3 * time.size // 2)
    core = {name: np.interp(core_time, time, signal[name]) for name in ("core_supply", "core_vcore", "core_y")}
    macro = {name: value for name, value in signal.items() if not name.startswith("core_")}
    split = startup_figures(time, macro, VDD, core=(core_time, core))
    for name in ("settle_slow_ramp_us", "settle_core_dip_us", "vcore_core_dip_v", "slow_ramp_core_on_supply_v"):
        assert split[name] == pytest.approx(shared[name], rel=1e-3, abs=0.05)
    assert split["settle_release_us"] == shared["settle_release_us"]


def test_core_dip_missing_from_its_own_record_fails():
    print("a core record that stops before the dip")
    time, signal = synthetic()
    early = time < 50 * PERIOD
    core = (time[early], {name: signal[name][early] for name in ("core_supply", "core_vcore", "core_y")})
    with pytest.raises(MeasureError):
        startup_figures(time, signal, VDD, core=core)
