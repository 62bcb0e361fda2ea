"""Tests of the model bench's figures."""

import numpy as np
import pytest

from measure.model import (agreement, box_tc_ppm, check_solver, dynamic_gmin_count, injection_units, offset_at_zero, ota_point,
                           read_cycles, read_temperature, temperature_figures,
                           read_transfer, read_values, solver_fallbacks, step_capacitance, transfer_steps)
from measure.waveform import MeasureError


def test_fallback_lines_found():
    print("a failed dynamic gmin stepping, true gmin, source stepping and a transient op are caught")
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert len(solver_fallbacks(log)) == 3
    assert len(solver_fallbacks("Note: Starting source stepping\nSupplies reduced to  50.0000%\n")) == 2
    assert len(solver_fallbacks("Note: Transient op started\n")) == 1
    assert solver_fallbacks("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n") == []
    with pytest.raises(MeasureError):
        check_solver("Note: Transient op started\n", "a deck")
    with pytest.raises(MeasureError):
        check_solver("Warning: Dynamic gmin stepping failed\n", "a deck")


@pytest.mark.parametrize("log, fails", [
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", False),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting source stepping\nWarning: source stepping failed\n", True),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", True),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
     "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", False),
])
def test_search_judged_by_its_end(log, fails):
    print("a search whose failed route another route completes passes; one that ends failed does not")
    if fails:
        with pytest.raises(MeasureError, match="ended on"):
            check_solver(log, "a deck")
    else:
        check_solver(log, "a deck")


def test_dynamic_gmin_counted_not_failed():
    print("a completed dynamic gmin stepping is counted and passes")
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 3
    assert solver_fallbacks(log) == []
    assert dynamic_gmin_count(log) == 3
    check_solver(log, "a deck")
    with pytest.raises(MeasureError):
        check_solver("Error: no such vector vcore\n", "a deck")
    check_solver("Doing analysis at TEMP = 27\n", "a deck")


def test_values_read_once_each():
    print("named values are read, a missing, doubled or garbled one fails")
    text = "out_v = 0.5993\nterm_vcm_v = -3.1e-3\n"
    assert read_values(text, ["out_v", "term_vcm_v"]) == {"out_v": 0.5993, "term_vcm_v": -3.1e-3}
    with pytest.raises(MeasureError):
        read_values(text, ["term_core_v"])
    with pytest.raises(MeasureError):
        read_values(text + "out_v = 0.6\n", ["out_v"])
    with pytest.raises(MeasureError):
        read_values("out_v = 0.59x\n", ["out_v"])
    with pytest.raises(MeasureError):
        read_values("out_v = nan\n", ["out_v"])


def test_ota_point_known_answer():
    print("a linear OTA of gain 3000 with 1 mV offset crosses 0.6 V at the known input")
    inn = np.arange(-3e-3, 3e-3 + 1e-9, 5e-6)
    out = np.clip(0.9 - 3000 * (inn - 1e-3), 0, 1.8)
    crossing, gain = ota_point(inn, out, 0.6)
    assert crossing == pytest.approx(1e-3 + 0.3 / 3000, abs=1e-8)
    assert gain == pytest.approx(3000, rel=1e-6)
    assert offset_at_zero(crossing, gain, 0.6) == pytest.approx(1e-3 + 0.9 / 3000, abs=1e-8)


def test_ota_two_points_either_order():
    print("two closed-loop points around 0.6 V give the same crossing and gain in either order")
    points = [(1e-3 + 0.35 / 3000, 0.55), (1e-3 + 0.25 / 3000, 0.65)]
    for ordered in (points, points[::-1]):
        crossing, gain = ota_point([p[0] for p in ordered], [p[1] for p in ordered], 0.6)
        assert crossing == pytest.approx(1e-3 + 0.3 / 3000, abs=1e-9)
        assert gain == pytest.approx(3000, rel=1e-6)


def test_ota_point_rejects_missing_or_rising():
    print("no crossing, a rising output or too few points fails")
    inn = np.linspace(-1e-3, 1e-3, 50)
    with pytest.raises(MeasureError):
        ota_point(inn, np.full(50, 1.8), 0.6)
    with pytest.raises(MeasureError):
        ota_point(inn, 0.6 + 3000 * inn, 0.6)
    with pytest.raises(MeasureError):
        ota_point(inn[:1], np.array([1.8]), 0.6)
    with pytest.raises(MeasureError):
        ota_point([1e-4, 1e-4], [0.55, 0.65], 0.6)


def test_step_capacitance_known_answer():
    print("SUM falls by 0.32 V and OTAOUT by 0.32 V times (1 + 16/2021): Cp is 16 units")
    ci = 2021.0
    assert step_capacitance(0.32, 0.0, 0.9, 0.9 - 0.32 * (1 + 16 / ci), ci) == pytest.approx(16, rel=1e-9)
    with pytest.raises(MeasureError):
        step_capacitance(0.32, 0.31, 0.9, 0.89, ci)


def test_injection_known_answer():
    print("a conversion built from known terms gives back its injected charge")
    ci, cs, gain, vos, cp, vcm, vcore, charge = 2021.0, 100.0, 3000.0, 5e-4, 16.0, 0.32, 0.76, 0.8
    g = 16 * cs / ci
    out = (g * vcore + (1 + g) * vos - cp * vcm / ci + charge / ci) / (1 + (1 + g) / gain)
    assert injection_units(out, vcore, vos, gain, cp, vcm, ci, cs) == pytest.approx(charge, abs=1e-9)
    assert injection_units(out + 1e-3, vcore, vos, gain, cp, vcm, ci, cs) > charge + 1.9


def test_agreement_both_orders():
    print("the worst |difference| is found whichever temperature holds it, with its sign ignored")
    model = {0.0: 0.5990, 27.0: 0.6000, 70.0: 0.6012}
    first = {0.0: 0.5960, 27.0: 0.6001, 70.0: 0.6010}
    second = {0.0: 0.5989, 27.0: 0.6001, 70.0: 0.6042}
    assert agreement(model, first) == (pytest.approx(3.0), 0.0)
    assert agreement(model, second) == (pytest.approx(3.0), 70.0)
    with pytest.raises(MeasureError):
        agreement(model, {0.0: 0.6, 27.0: 0.6})
    with pytest.raises(MeasureError):
        agreement({}, {})


def test_box_tc_known_answer():
    print("OUT from 0.5990 V to 0.6020 V over 70 C, 0.6000 V at 27 C: 71.43 ppm/C, either way round")
    assert box_tc_ppm({0.0: 0.5990, 27.0: 0.6000, 70.0: 0.6020}) == pytest.approx(3e-3 / 0.6 / 70 * 1e6)
    assert box_tc_ppm({0.0: 0.6020, 27.0: 0.6000, 70.0: 0.5990}) == pytest.approx(3e-3 / 0.6 / 70 * 1e6)
    with pytest.raises(MeasureError):
        box_tc_ppm({0.0: 0.599, 70.0: 0.602})


def test_transfer_steps_known_answer():
    print("a 1/Ci transfer has steps from 0.26 mV to 0.34 mV at 0.600 V and no step off the mean by half")
    codes = np.arange(512)
    outputs = 0.6 * 2021 / (1766 + 511 - codes)
    steps, low, high = transfer_steps(outputs)
    assert steps[0] == pytest.approx(0.6 / 2276 * 1e3, rel=1e-9)
    assert steps[-1] == pytest.approx(0.6 / 1766 * 1e3, rel=1e-9)
    assert low == pytest.approx(0.6 * 2021 / 2276 / 2277 / ((0.6 * 2021 / 1766 - 0.6 * 2021 / 2277) / 511))
    assert 0.5 < low < 1 < high < 1.5


def test_transfer_steps_catch_wrong_bit():
    print("bit 4 worth 8 units instead of 16 gives a falling step at code 16")
    codes = np.arange(512)
    weights = [1, 2, 4, 8, 8, 32, 64, 128, 256]
    ci = [1766 + sum(w for bit, w in enumerate(weights) if not code >> bit & 1) for code in codes]
    _, low, high = transfer_steps(0.6 * 2021 / np.array(ci, float))
    assert low < 0 and high > 1.5


def test_transfer_record_read():
    print("a transfer record must hold every code once and in order")
    text = "".join(f"code {code} {0.5 + code * 1e-4:.6f}\n" for code in range(512))
    assert read_transfer(text)[511] == pytest.approx(0.5511)
    with pytest.raises(MeasureError):
        read_transfer(text.replace("code 7 ", "code 8 "))
    with pytest.raises(MeasureError):
        read_transfer(text.replace("code 300 0.530000", "code 300 0.53x"))


def test_temperature_record():
    print("a record over temperature gives its box coefficient; a short or unordered one fails")
    text = "temp 0.000 0.599\ntemp 27.000 0.600\ntemp 70.000 0.602\n"
    assert temperature_figures(text)["tc_out_ppm"] == pytest.approx(3e-3 / 0.6 / 70 * 1e6)
    with pytest.raises(MeasureError):
        read_temperature("temp 0.000 0.599\ntemp 27.000 0.600\n")
    with pytest.raises(MeasureError):
        read_temperature("temp 27.000 0.600\ntemp 0.000 0.599\ntemp 70.000 0.602\n")


def test_cycle_record():
    print("a cycle record gives its counts; a missing count fails")
    text = "cycles = 1000\nready_errors = 0\nband_errors = 2\nsettled_v = 0.6\n"
    assert read_cycles(text)["band_errors"] == 2
    with pytest.raises(MeasureError):
        read_cycles("cycles = 1000\nready_errors = 0\n")
