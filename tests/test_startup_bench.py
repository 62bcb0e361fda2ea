"""Start-up bench: deck assembly and the two decks side by side"""

import importlib.util
from pathlib import Path

import pytest

from test_wake_bench import _Process

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_core_deck_has_no_sequencer_and_takes_its_cells_from_the_netlist():
    print("composing startup_core.sp on a stand-in header and netlist")
    text = bench.wake.compose(ROOT / "benches" / "startup_core.sp", "/h/header.spice", "/h/netlist.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/netlist.spice"]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert all(Path(path).is_absolute() for path in includes)
    assert str(ROOT / "benches" / "macro_settings.inc") in includes
    assert not any("/analog/" in path for path in includes)
    assert "d_cosim" not in text and "xdut" not in text
    assert "wrdata core.dat v(vddc) v(cvcore) v(xcore.y)" in text


def test_macro_deck_has_no_core_alone():
    print("composing startup.sp: the macro's events only")
    text = bench.wake.compose(ROOT / "benches" / "startup.sp", "/h/header.spice", "/h/netlist.spice")
    assert 'sim_args=["./sequencer.vvp"]' in text
    assert "xcore" not in text and "vddc" not in text
    assert "wrdata startup.dat v(xdut.vcore) v(clk) v(vdd) v(pd) v(rst_n) v(xdut.xref.y) v(xdut.pdi)" in text


def _stand_in_runs(monkeypatch, tmp_path, looks, failing=()):
    """main() on stand-in decks that end after the given looks; returns the finish order and the runs."""
    finished, made = [], {}

    class Run:
        def __init__(self, name, deck_file, folder, header, netlist, sequencer):
            self.name = name
            self.start = 0.0
            self.process = _Process(looks[name], 1 if name in failing else 0)
            made[name] = self

        def ended(self, minutes):
            finished.append(self.name)
            if self.process.wait():
                raise bench.wake.BenchError(f"{self.name} deck: ngspice exited 1")

        def stop(self):
            if self.process.poll() is None:
                self.process.kill()

    monkeypatch.setattr(bench.wake, "DeckRun", Run)
    monkeypatch.setattr(bench, "POLL", 0)
    monkeypatch.setattr(bench.wake, "VVP", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    return finished, made


def test_a_failed_core_deck_stops_the_macro_deck(monkeypatch, tmp_path):
    print("the core deck fails first: the bench stops, the macro deck is killed and no figure is read")
    finished, made = _stand_in_runs(monkeypatch, tmp_path, {"macro": 50, "core": 1}, failing=("core",))
    with pytest.raises(bench.wake.BenchError):
        bench.main()
    assert finished == ["core"]
    assert made["macro"].process.killed


def test_missing_records_give_no_figures(monkeypatch, tmp_path):
    print("both decks end, in both orders, but wrote no records: measure.startup must fail")
    for looks in ({"macro": 3, "core": 1}, {"macro": 1, "core": 3}):
        finished, _ = _stand_in_runs(monkeypatch, tmp_path, looks)
        with pytest.raises(bench.wake.BenchError, match="no figures"):
            bench.main()
        assert sorted(finished) == ["core", "macro"]
        assert finished[0] == min(looks, key=looks.get)
