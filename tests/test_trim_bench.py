"""Trim bench: a conversion whose latch moved runs again at the latch-safe trtol"""

import importlib.util
from pathlib import Path

import pytest

from measure.trimrun import BITS, LatchError, TrimError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
CODE = 256


def held(vout):
    """What a good conversion at code 256 prints: hold closed, VZ low, rotation running, bits held."""
    values = {"vout": vout, "vhold": VDD, "vz_early": 0.0, "rotation": VDD}
    for bit in range(BITS):
        level = VDD if CODE >> bit & 1 else 0.0
        values[f"b{bit}_min"] = values[f"b{bit}_max"] = level
    return values


class Session:
    """Stand-in ngspice session: one set of printed values for each tran, in turn."""

    def __init__(self, runs):
        self.runs = list(runs)
        self.commands = []
        self.current = None

    def send(self, command):
        self.commands.append(command)
        if command.startswith("tran"):
            self.current = self.runs.pop(0)
        return ""

    def value(self, name):
        return self.current[name]


def test_held_conversion_runs_once():
    print("a conversion whose latches held runs once, at the settings' trtol")
    session = Session([held(0.6012)])
    assert bench.conversion(session, 27, "0.2u", VDD, CODE, "DEM on", True, 3) == 0.6012
    assert [c for c in session.commands if c.startswith(("option trtol", "tran"))] == [
        "option trtol=3", f"tran 0.2u {bench.STOP:.6e}"]


@pytest.mark.parametrize("fault", ["vz_early", "b8_min", "b0_max"])
def test_moved_latch_runs_again_at_trtol_1(fault, capsys):
    print(f"{fault} past VDD/2 at trtol=3: the conversion runs again at trtol=1 and its OUT is taken")
    first = held(0.5900)
    first[fault] = VDD - first[fault]
    session = Session([first, held(0.6012)])
    assert bench.conversion(session, 0, "0.2u", VDD, CODE, "DEM on", True, 3) == 0.6012
    trtols = [c for c in session.commands if c.startswith("option trtol")]
    assert trtols == ["option trtol=3", "option trtol=1"]
    assert "runs again at trtol=1" in capsys.readouterr().out


def test_latch_moved_at_trtol_1_fails():
    print("a latch that moves at trtol=1 too fails the sample")
    first, second = held(0.59), held(0.59)
    first["vz_early"] = second["vz_early"] = VDD
    session = Session([first, second])
    with pytest.raises(LatchError):
        bench.conversion(session, 70, "0.2u", VDD, CODE, "DEM on", True, 3)


def test_settings_at_trtol_1_run_once():
    print("settings at trtol=1 leave no second try")
    first = held(0.59)
    first["b8_min"] = 0.0
    session = Session([first])
    with pytest.raises(LatchError):
        bench.conversion(session, 27, "0.2u", VDD, CODE, "DEM on", True, 1)
    assert len([c for c in session.commands if c.startswith("tran")]) == 1


def test_missed_hold_is_not_run_again():
    print("a hold that never closed is a stimulus fault, not a latch jump: no second try")
    first = held(0.59)
    first["vhold"] = 0.0
    session = Session([first, held(0.6)])
    with pytest.raises(TrimError, match="hold never closed"):
        bench.conversion(session, 27, "0.2u", VDD, CODE, "DEM on", True, 3)
    assert len(session.runs) == 1


def test_settings_trtol_is_read(tmp_path, monkeypatch):
    print("trtol comes from the settings file, and a file without one fails")
    settings = tmp_path / "settings.inc"
    settings.write_text(".option klu trtol=3 method=gear\n.param tran_step=0.2u\n")
    monkeypatch.setattr(bench, "SETTINGS", settings)
    assert bench.trtol() == 3
    settings.write_text(".option klu method=gear\n.param tran_step=0.2u\n")
    with pytest.raises(TrimError, match="no trtol"):
        bench.trtol()
