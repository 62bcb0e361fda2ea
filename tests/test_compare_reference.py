"""Reference comparison tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from compare_reference import compare, read_values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(HEADER + text)
    return path


def test_difference_sign_and_size(tmp_path):
    ci = read_values(write(tmp_path / "ci.csv", "output_typical,tt,0.5970,V,schematic\nripple,tt,0.34,mV,schematic\n"))
    ref = read_values(write(tmp_path / "ref.csv", "output_typical,tt,0.5972,V,schematic\nripple,tt,0.30,mV,schematic\n"))
    rows = {(row, where): difference for row, where, _, _, difference, _ in compare(ci, ref)}
    assert rows[("output_typical", "tt")] == pytest.approx(0.0002)
    assert rows[("ripple", "tt")] == pytest.approx(-0.04)


def test_figure_in_one_run_only_fails(tmp_path):
    ci = read_values(write(tmp_path / "ci.csv", "output_typical,tt,0.5970,V,schematic\n"))
    ref = read_values(write(tmp_path / "ref.csv", "output_typical,slow_cold,0.6055,V,schematic\n"))
    with pytest.raises(ValueError):
        compare(ci, ref)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(write(tmp_path / "bad.csv", "output_typical,tt,n/a,V,schematic\n"))


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(write(tmp_path / "empty.csv", ""))
