"""Tests of the trim code computation."""

import pytest

from pathlib import Path

from measure.trimcode import (CODES, FIXED_UNITS, MID_CODE, capacitor_units, integration_units, predicted_output,
                              trim_code)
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
    print("an output 1% low needs 1% less Ci, 20 of the 2021 units at mid-code")
    wanted = integration_units(MID_CODE) * 0.594 / 0.600
    expected = round(CODES - 1 - (wanted - FIXED_UNITS))
    assert trim_code(0.594, 0.600)[0] == expected
    assert expected - MID_CODE == 20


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


ROOT = Path(__file__).resolve().parents[1]
SMALL = """* two groups
.subckt g1 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt g3 top bot
x0 top bot g1
x1 top bot g1
x2 top bot g1
.ends
.subckt block A B C
xa A B g3
xb A B g1
xc B A g3
xd A C g3
xe A B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xf A B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
"""


def test_units_of_a_small_netlist():
    print("groups of 3 and 1 and a bare cell between A and B make 5; B to A and A to C are not counted")
    assert capacitor_units(SMALL, "block", "A", "B") == 5
    assert capacitor_units(SMALL, "block", "B", "A") == 3
    assert capacitor_units(SMALL, "block", "a", "c") == 3


def test_units_follow_a_doubled_group():
    print("doubling a group doubles its share of the count")
    doubled = SMALL.replace("x2 top bot g1\n", "x2 top bot g1\nx3 top bot g1\nx4 top bot g1\nx5 top bot g1\n")
    assert capacitor_units(doubled, "block", "A", "B") == 8


def test_units_of_a_multiplied_cell():
    print("a kit instance with m=4 and mult=4 counts as 4 cells, as 4 bare cells do")
    multiplied = SMALL.replace("x2 top bot g1\n", "x2 top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4\n")
    spelled = SMALL.replace("x2 top bot g1\n", "".join(f"x{i} top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n" for i in range(4)))
    assert capacitor_units(multiplied, "block", "A", "B") == capacitor_units(spelled, "block", "A", "B")
    assert capacitor_units(multiplied, "block", "A", "B") != capacitor_units(SMALL, "block", "A", "B")


@pytest.mark.parametrize("settings", ["m=4", "mult=4 m=2", "m=0 mult=0", "m=x mult=x"])
def test_multiplied_cell_without_its_mult_fails(settings):
    print(f"a cell with {settings} has no matching mismatch and fails")
    text = SMALL.replace("x2 top bot g1\n", f"x2 top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 {settings}\n")
    with pytest.raises(MeasureError):
        capacitor_units(text, "block", "A", "B")


def test_integrator_matches_fixed_units():
    print(f"analog/integrator.sp holds {FIXED_UNITS} fixed Ci units and the CDAC 511")
    integrator = (ROOT / "analog" / "integrator.sp").read_text()
    assert capacitor_units(integrator, "integrator", "SUM", "OTAOUT") == FIXED_UNITS
    cdac = (ROOT / "analog" / "cdac.sp").read_text()
    bits = sum(capacitor_units(cdac, f"cdac_u{2 ** bit}", "top", "bot") for bit in range(9))
    assert bits == CODES - 1


@pytest.mark.parametrize("text, cell", [
    (SMALL, "missing"),
    (SMALL.replace("xa A B g3", "xa A B g9"), "block"),
    (SMALL, "g1"),
    ("", "block"),
])
def test_bad_netlist_fails(text, cell):
    print(f"an absent cell or group, or no cells between the nets, fails: {cell}")
    with pytest.raises(MeasureError):
        capacitor_units(text, cell, "A", "B")


def test_frozen_output_moves_by_state_zero_less_mean():
    print("a frozen rotation moves OUT by 16 Cs/Ci(code) times state 0 less the mean of the states")
    from measure.trimcode import frozen_output
    assert frozen_output(0.600, MID_CODE, 100, 0.760, 0.760) == pytest.approx(0.600)
    moved = frozen_output(0.600, MID_CODE, 100, 0.750, 0.760)
    assert moved == pytest.approx(0.600 - 16 * 100 / integration_units(MID_CODE) * 0.010)
    assert frozen_output(0.600, 511, 100, 0.750, 0.760) < moved


def test_frozen_output_refuses_no_cs():
    print("a Cs of no units is refused")
    from measure.trimcode import frozen_output
    with pytest.raises(MeasureError):
        frozen_output(0.600, MID_CODE, 0, 0.750, 0.760)
