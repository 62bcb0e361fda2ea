"""The CDAC netlist holds 1, 2, 4 ... 256 unit cells a bit, each switched by its own bit."""

from pathlib import Path

import pytest

from measure.trimcode import capacitor_units
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CDAC = (ROOT / "analog" / "cdac.sp").read_text()


def switches(text):
    """Bottom-plate net of each bit's switch pair, from the cdac subcircuit."""
    found = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cdac"]:
            inside = True
        elif inside and words and words[0] == ".ends":
            break
        elif inside and words and words[-1] == "cdac_switch":
            found[words[4]] = words[1]
    return found


@pytest.mark.parametrize("bit", range(9))
def test_bit_has_its_binary_weight(bit):
    print(f"bit {bit} holds {2 ** bit} unit cells between SUM and its bottom plate")
    assert capacitor_units(CDAC, "cdac", "SUM", f"bot{bit}") == 2 ** bit


@pytest.mark.parametrize("bit", range(9))
def test_bit_switches_its_own_plate(bit):
    print(f"B{bit} switches bot{bit}")
    assert switches(CDAC)[f"B{bit}"] == f"bot{bit}"


def test_wrong_weight_is_seen():
    print("a group of 127 cells in place of 128 reads as 127")
    text = CDAC.replace("mult=128 m=128", "mult=127 m=127")
    assert capacitor_units(text, "cdac", "SUM", "bot7") == 127


def test_missing_bit_fails():
    print("a bit with no unit cells fails")
    with pytest.raises(MeasureError):
        capacitor_units(CDAC, "cdac", "SUM", "bot9")
