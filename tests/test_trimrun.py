"""Tests of the trim bench's reading of ngspice and its checks of each conversion."""

import pytest

from measure.trimrun import BITS, TrimError, check_conversion, check_printed, measures, value

VDD = 1.8


def good(code=256):
    values = {"vout": 0.6012, "vhold": 1.79, "vz_early": 0.001, "rotation": 1.8}
    for bit in range(BITS):
        level = VDD if code >> bit & 1 else 0.0
        values[f"b{bit}_min"] = level - 0.01 if level else 0.0
        values[f"b{bit}_max"] = level if level else 0.02
    return values


@pytest.mark.parametrize("text", [
    "Warning: Dynamic gmin stepping failed\nStarting source stepping\nWarning: source stepping failed\n",
    "Warning: Dynamic gmin stepping failed\nTransient op started\nTransient op finished successfully\n",
    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n",
    "Error: measure  vout  :  failed!\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n",
])
def test_fallback_and_errors_stop(text):
    print(f"ngspice printing {text.splitlines()[-1]!r} stops the bench")
    with pytest.raises(TrimError):
        check_printed("tran 0.2u 550u", text)


@pytest.mark.parametrize("text", [
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
    "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n",
    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n",
    "No. of Data Rows : 2751\n",
])
def test_search_that_ends_converged_passes(text):
    print(f"an operating point found after {text.splitlines()[-1]!r} passes")
    check_printed("tran", text)


def test_value_parsing():
    print("a printed value is read, and a missing or garbled one fails")
    assert value("vout", "vout = 6.012000e-01\n") == pytest.approx(0.6012)
    with pytest.raises(TrimError):
        value("vout", "vhold = 1.8\n")
    with pytest.raises(TrimError):
        value("vout", "vout = nan\n")
    with pytest.raises(TrimError):
        value("vout", "vout = garbled\n")


@pytest.mark.parametrize("code", [0, 255, 256, 511, 300])
def test_good_conversion_passes(code):
    print(f"a conversion that held code {code} gives its OUT")
    assert check_conversion(good(code), VDD, code, True, "test") == pytest.approx(0.6012)


@pytest.mark.parametrize("bit, direction", [(8, "fell"), (0, "rose"), (4, "rose")])
def test_latched_bit_that_moved_fails(bit, direction):
    print(f"bit {bit} that {direction} during the conversion at code 256 gives no figure")
    values = good(256)
    if direction == "fell":
        values[f"b{bit}_min"] = 0.12
    else:
        values[f"b{bit}_max"] = 1.62
    with pytest.raises(TrimError, match=f"B{bit} {direction}"):
        check_conversion(values, VDD, 256, True, "test")


@pytest.mark.parametrize("name, level, match", [("vhold", 0.1, "hold"), ("vz_early", 1.7, "VZ"),
                                                ("rotation", 0.0, "stood still")])
def test_other_misses_fail(name, level, match):
    print(f"{name} at {level} V gives no figure")
    values = good()
    values[name] = level
    with pytest.raises(TrimError, match=match):
        check_conversion(values, VDD, 256, True, "test")


def test_frozen_rotation_that_runs_fails():
    print("a DEM-off conversion whose rotation runs gives no figure")
    with pytest.raises(TrimError, match="ran"):
        check_conversion(good(), VDD, 256, False, "test")


def test_measures_cover_every_bit():
    print("the meas commands read every bit from LAT's close to the read")
    commands, names = measures(551e-6, 488e-6, 16e-6)
    assert len(commands) == len(names) == 4 + 2 * BITS
    assert all("from=1.600000e-05 to=5.510000e-04" in command for command in commands if "xdut.b" in command)
