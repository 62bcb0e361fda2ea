"""Tests of the latched-code and VZ check on synthetic conversions."""

import numpy as np
import pytest

from measure.latchcheck import BITS, NAMES, check_conversions, check_file, check_segments
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 30.5e-6
STEP = PERIOD / 200


def record(codes=(256, 256), vz_at=None, flip=None, tq_late=None, vdd=VDD, extra=2, first_start=1):
    """Conversions of 18 periods from period 1, LAT in period 0 of each, the hold in period 17.

    vz_at puts VZ high at that time (in periods) for 0.1 period; flip = (time in periods,
    bit) inverts one latched bit from then on; tq_late = (time in periods, code) moves TQ
    after LAT has closed, which the latch must not follow.
    """
    periods = first_start + 18 * len(codes) + extra
    time = np.arange(0, periods * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    number = np.floor(time / PERIOD).astype(int)
    clk = (phase < 0.5).astype(float)
    lat = np.zeros_like(time)
    hold = np.zeros_like(time)
    vz = np.zeros_like(time)
    released = np.full(time.shape, codes[0])
    latched = np.full(time.shape, codes[0])
    for index, code in enumerate(codes):
        first = first_start + 18 * index
        in_first = number == first
        released[number >= first] = code
        lat[in_first & (phase > 0.3) & (phase < 0.45)] = 1.0
        latched[(number > first) | (in_first & (phase > 0.3))] = code
        vz[(number == first + 16) & (phase > 0.05) | (number == first + 17)] = 1.0
        hold[(number == first + 17) & (phase > 0.55) & (phase < 0.98)] = 1.0
    if vz_at is not None:
        vz[(time > vz_at * PERIOD) & (time < (vz_at + 0.1) * PERIOD)] = 1.0
    if tq_late is not None:
        released[time > tq_late[0] * PERIOD] = tq_late[1]
    if flip is not None:
        latched[time > flip[0] * PERIOD] ^= 1 << flip[1]
    supply = np.full(time.shape, vdd) if np.isscalar(vdd) else vdd(time)
    signal = {"vdd": supply, "clk": clk * supply, "lat": lat * supply, "hold": hold * supply, "vz": vz * supply}
    for bit in range(BITS):
        signal[f"b{bit}"] = ((latched >> bit) & 1) * supply
        signal[f"tq{bit}"] = ((released >> bit) & 1) * supply
    return time, signal


def test_good_record_passes():
    print("two conversions at code 256 with VZ only in the REF step pass, one record a hold")
    records = check_conversions(*record())
    assert [entry["code"] for entry in records] == [256, 256]
    assert records[0]["hold"] == pytest.approx(17.55 * PERIOD + PERIOD, rel=1e-3)


@pytest.mark.parametrize("codes", [(0, 511), (511, 0), (255, 256), (256, 255)])
def test_codes_follow_tq_in_both_orders(codes):
    print(f"codes {codes} are read from TQ at LAT's close")
    assert [entry["code"] for entry in check_conversions(*record(codes))] == list(codes)


@pytest.mark.parametrize("bit", [0, 4, 8])
def test_flipped_bit_fails(bit):
    print(f"bit {bit} flipping in mid-conversion gives no figure")
    with pytest.raises(MeasureError, match="latched code"):
        check_conversions(*record(flip=(8.2, bit)))


def test_flip_after_the_last_hold_is_not_a_conversion():
    print("a flip after the last hold has ended belongs to no conversion")
    check_conversions(*record(codes=(256,), flip=(19.5, 8)))


def test_tq_moving_after_lat_closed_is_not_followed():
    print("TQ moving after LAT closed changes the next conversion's code, not this one's")
    records = check_conversions(*record(codes=(256,), tq_late=(10.2, 300)))
    assert [entry["code"] for entry in records] == [256]


def test_latch_following_tq_outside_lat_fails():
    print("a latch that follows TQ outside LAT is caught")
    time, signal = record(codes=(256, 256), tq_late=(10.2, 300))
    moved = time > 10.3 * PERIOD
    for bit in range(BITS):
        signal[f"b{bit}"][moved] = ((300 >> bit) & 1) * VDD
    with pytest.raises(MeasureError, match="latched code 300"):
        check_conversions(time, signal)


@pytest.mark.parametrize("at", [2.6, 15.7, 16.0 - 0.12])
def test_vz_before_the_step_fails(at):
    print(f"VZ high at period {at}, before the REF step, gives no figure")
    with pytest.raises(MeasureError, match="VZ high"):
        check_conversions(*record(vz_at=at))


def test_vz_missing_in_the_hold_fails():
    print("VZ low in the hold gives no figure")
    time, signal = record()
    signal["vz"][:] = 0.0
    with pytest.raises(MeasureError, match="VZ low in the hold"):
        check_conversions(time, signal)


def test_levels_follow_the_supply():
    print("a supply stepped from 1.62 V to 1.98 V moves every level with it")
    records = check_conversions(*record(vdd=lambda t: np.where(t > 12 * PERIOD, 1.98, 1.62)))
    assert len(records) == 2


def test_no_hold_fails():
    print("a record without a hold cannot be checked")
    time, signal = record()
    signal["hold"][:] = 0.0
    with pytest.raises(MeasureError, match="no hold"):
        check_conversions(time, signal)


def test_expected_codes_are_compared(tmp_path):
    print("a file whose holds released other codes than the stimulus asks for fails")
    time, signal = record(codes=(0, 511))
    columns = []
    for name in NAMES:
        columns += [time, signal[name]]
    path = tmp_path / "latch.dat"
    np.savetxt(path, np.column_stack(columns))
    assert len(check_file(path, [0, 511])) == 2
    with pytest.raises(MeasureError, match="stimulus asks"):
        check_file(path, [0, 256])


def test_garbled_file_fails(tmp_path):
    print("a file with a missing column or text fails")
    path = tmp_path / "latch.dat"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        check_file(path)
    path.write_text("garbled\n")
    with pytest.raises(MeasureError):
        check_file(path)


def segments(flip=None, vz_at=None):
    """Wake-up periods with LAT in every period and no hold, power-down from period 12 to 15."""
    time, signal = record(codes=(256,))
    number = np.floor(time / PERIOD).astype(int)
    phase = (time / PERIOD) % 1.0
    for name in ("hold", "vz"):
        signal[name][:] = 0.0
    signal["lat"] = ((phase > 0.3) & (phase < 0.45)) * VDD
    power_down = ((number >= 12) & (number < 15)) * VDD
    if flip is not None:
        moved = (time > flip * PERIOD) & (time < (flip + 0.1) * PERIOD)
        signal["b3"][moved] = VDD - signal["b3"][moved]
    if vz_at is not None:
        signal["vz"][(time > vz_at * PERIOD) & (time < (vz_at + 0.1) * PERIOD)] = VDD
    return time, signal, power_down


def test_segments_pass_and_count():
    print("LAT in every period of a run without a hold gives one checked segment a period while active")
    time, signal, power_down = segments()
    count = check_segments(time, signal, power_down, 0.9 * VDD)
    assert 15 <= count <= 19


@pytest.mark.parametrize("at, caught", [(5.6, True), (13.6, False), (0.1, False)])
def test_segments_flip(at, caught):
    print(f"a bit flip at period {at} is caught only while the macro is active and LAT closed")
    time, signal, power_down = segments(flip=at)
    if caught:
        with pytest.raises(MeasureError, match="latched code"):
            check_segments(time, signal, power_down, 0.9 * VDD)
    else:
        check_segments(time, signal, power_down, 0.9 * VDD)


def test_segments_vz_high_fails():
    print("VZ high in a run with no REF step gives no figure")
    time, signal, power_down = segments(vz_at=7.5)
    with pytest.raises(MeasureError, match="VZ high"):
        check_segments(time, signal, power_down, 0.9 * VDD)


def test_segments_with_a_hold_fail():
    print("a hold in a run that is checked as having none is a wrong stimulus")
    time, signal = record(codes=(256,))
    with pytest.raises(MeasureError, match="a hold closes"):
        check_segments(time, signal, np.zeros_like(time), 0.9 * VDD)


def test_segments_ignore_the_start():
    print("VZ high at the operating point, before reset is released, is not judged")
    time, signal, power_down = segments(vz_at=0.0)
    with pytest.raises(MeasureError, match="VZ high"):
        check_segments(time, signal, power_down, 0.9 * VDD)
    assert check_segments(time, signal, power_down, 0.9 * VDD, start=0.2 * PERIOD) > 0
