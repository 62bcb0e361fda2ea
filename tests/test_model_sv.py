"""Tests of the real-number model in Icarus."""

import subprocess
from pathlib import Path

import pytest

from measure.model import read_values

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/coeta_sequencer.sv", "model/coeta_model.sv", "model/coeta_model_tb.sv"]
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "coeta_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "coeta_model_tb", "-o", str(path)]
                   + [str(ROOT / source) for source in SOURCES], check=True)
    return path


def run(binary, params, *args):
    return subprocess.run(["vvp", "-n", str(binary), f"+coeta_params={params}"] + list(args),
                          capture_output=True, text=True)


def test_conversion_known_answer(binary):
    print("the synthetic parameters give OUT from the integrator equation by hand")
    result = run(binary, PARAMS, "+mode=conversion", "+temp_c=27")
    assert result.returncode == 0
    values = read_values(result.stdout, ["out_v", "term_kick_v", "term_vcm_v"])
    ci, g = 2021.0, 1600.0 / 2021.0
    terms = g * 0.76 + g * -1e-4 + (1 + g) * 5e-4 - 20 * 0.32 / ci + 0.5 / ci
    assert values["out_v"] == pytest.approx(terms / (1 + (1 + g) / 3000), abs=1e-9)
    assert values["term_kick_v"] == pytest.approx(g * -1e-4, abs=1e-9)
    assert values["term_vcm_v"] == pytest.approx(-20 * 0.32 / ci, abs=1e-9)


def test_code_moves_ci(binary):
    print("code 511 takes 255 units out of Ci and raises OUT by 2021/1766")
    mid = read_values(run(binary, PARAMS, "+trim=256").stdout, ["out_v", "ci_units"])
    top = read_values(run(binary, PARAMS, "+trim=511").stdout, ["out_v", "ci_units"])
    assert top["ci_units"] == 1766 and mid["ci_units"] == 2021
    assert top["out_v"] > mid["out_v"] * 1.12


def test_garbled_line_fails(binary, tmp_path):
    print("an unparsed line, a missing name and a missing file stop the model")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMS.read_text().replace("vcm_t1 = 0.32", "vcm_t1 0.32"))
    assert run(binary, garbled).returncode != 0
    missing = tmp_path / "missing.txt"
    missing.write_text(PARAMS.read_text().replace("cs_units = 100\n", ""))
    assert run(binary, missing).returncode != 0
    assert run(binary, tmp_path / "none.txt").returncode != 0
