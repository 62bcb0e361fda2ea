"""Tests of the trim code computation."""

import pytest

from measure.trimcode import CODES, FIXED_UNITS, MID_CODE, integration_units, predicted_output, trim_code
from measure.waveform import MeasureError


def test_on_target_keeps_mid_code():
    print("an output already at 0.600 V keeps code 256")
    assert trim_code(0.600, 0.600)[0] == MID_CODE


def test_low_output_raises_code():
    print("a low output needs a higher code, a high one a lower code")
    low, _ = trim_code(0.590, 0.600)
    high, _ = trim_code(0.610, 0.600)
    assert low > MID_CODE > high


def test_code_brings_output_within_half_a_step():
    print("each code found lands within half a step of 0.600 V")
    for out in (0.550, 0.575, 0.598, 0.6013, 0.640):
        code, _ = trim_code(out, 0.600)
        step = predicted_output(out, MID_CODE, code) - predicted_output(out, MID_CODE, max(code - 1, 0))
        assert abs(predicted_output(out, MID_CODE, code) - 0.600) <= step / 2 + 1e-12


def test_known_code():
    print("an output 1% low, by the ratio of Ci")
    wanted = integration_units(MID_CODE) * 0.594 / 0.600
    expected = round(CODES - 1 - (wanted - FIXED_UNITS))
    assert trim_code(0.594, 0.600)[0] == expected
    assert expected - MID_CODE == pytest.approx(22, abs=1)


def test_code_from_another_start():
    print("the same output found from codes 0 and 511")
    out_mid = 0.580
    for start in (0, 511):
        out = predicted_output(out_mid, MID_CODE, start)
        assert trim_code(out, 0.600, start)[0] == trim_code(out_mid, 0.600)[0]


def test_out_of_range_clamps():
    print("an output far off clamps to the end of the range")
    assert trim_code(0.45, 0.600)[0] == CODES - 1
    assert trim_code(0.80, 0.600)[0] == 0


def test_bad_input_fails():
    print("a zero, negative or missing output fails")
    for bad in (0.0, -0.6, float("nan")):
        with pytest.raises(MeasureError):
            trim_code(bad, 0.600)
    with pytest.raises(MeasureError):
        integration_units(512)
