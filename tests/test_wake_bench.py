"""Wake bench: deck assembly, log checks, deck choice and figure names"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


@pytest.mark.parametrize("deck", ["wake.sp", "codes.sp", "powerdown.sp"])
def test_compose_takes_the_cells_from_the_signoff_netlist(deck):
    print(f"composing {deck} on a stand-in header and netlist")
    text = bench.compose(ROOT / "benches" / deck, "/h/header.spice", "/h/netlist.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/netlist.spice"]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert all(Path(path).is_absolute() for path in includes)
    assert str(ROOT / "analog" / "coeta.sp") in includes
    assert str(ROOT / "benches" / "macro_settings.inc") in includes
    for cell in bench.CELLS:
        assert str(ROOT / "analog" / f"{cell}.sp") not in includes
    assert 'sim_args=["./sequencer.vvp"]' in text
    assert "$ROOT" not in text
    assert lines[0] == (ROOT / "benches" / deck).read_text().splitlines()[0]


@pytest.mark.parametrize("log", [
    "Error: no such vector v(out)\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-3\n",
    "Note: Starting true gmin stepping\nWarning: gmin stepping failed\nNote: Starting source stepping\n"
    "Warning: source stepping failed\n",
    "Note: Transient op started\n",
])
def test_check_log_stops_on_a_failed_run(log):
    print(f"log {log.splitlines()[-1]!r} must stop the bench")
    with pytest.raises(bench.BenchError):
        bench.check_log("wake", log)


def test_check_log_passes_a_search_that_ended_completed():
    log = "Note: Starting dynamic gmin stepping\nWarning: dynamic gmin stepping failed\n" \
          "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    print("a failed dynamic gmin step followed by a completed one passes")
    bench.check_log("wake", log)


def test_deck_choice():
    print("WAKE_DECKS picks decks in the bench's order and stops on an unknown one")
    assert bench.chosen_decks("codes,wake") == ["wake", "codes"]
    assert bench.chosen_decks("powerdown,codes,wake") == ["wake", "codes", "powerdown"]
    assert bench.chosen_decks("wake") == ["wake"]
    with pytest.raises(bench.BenchError):
        bench.chosen_decks("wake,coeds")
    with pytest.raises(bench.BenchError):
        bench.chosen_decks("")


def test_powerdown_figures_get_their_prefix():
    print("the power-down deck's figures are printed as pd_NAME, its progress lines unchanged")
    text = "reading powerdown.dat and latch.dat\nsum_min_v = -0.0166475\nidd_na = 0.239615\n"
    assert bench.prefixed(text, "pd_") == \
        "reading powerdown.dat and latch.dat\npd_sum_min_v = -0.0166475\npd_idd_na = 0.239615\n"
    assert bench.prefixed(text, "") == text


def test_powerdown_deck_runs_where_the_powerdown_bench_does_not():
    print("the entry deck runs here at tt and slow_cold, and the powerdown bench covers fast_hot")
    assert set(bench.POWERDOWN_CORNERS) == {"tt", "slow_cold"}
    config = (ROOT / "signoff" / "coeta.toml").read_text()
    assert 'figure = "wake.pd_sum_min_v"' in config
    assert 'corners = ["tt", "slow_cold"]' in config
    assert 'corners = ["fast_hot"]' in config


class _Process:
    """A stand-in ngspice process that ends after a number of looks."""

    def __init__(self, looks, status=0):
        self.looks, self.status, self.killed = looks, status, False

    def poll(self):
        if self.killed:
            return -9
        self.looks -= 1
        return self.status if self.looks < 0 else None

    def wait(self):
        return -9 if self.killed else self.status

    def kill(self):
        self.killed = True


def _stand_in_decks(monkeypatch, tmp_path, looks, failing=()):
    """Run main() on stand-in decks that end after the given looks; returns the finish order and the decks."""
    finished, made = [], {}

    class Deck:
        def __init__(self, name, run_folder, header, netlist):
            self.name, self.start = name, 0.0
            self.process = _Process(looks[name], 1 if name in failing else 0)
            made[name] = self

        def finish(self, vdd, minutes):
            finished.append(self.name)
            if self.process.wait():
                raise bench.BenchError(f"{self.name} deck: ngspice exited 1")

        def stop(self):
            if self.process.poll() is None:
                self.process.kill()

    monkeypatch.setattr(bench, "Deck", Deck)
    monkeypatch.setattr(bench, "POLL", 0)
    monkeypatch.setattr(bench, "VVP", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("WAKE_DECKS", raising=False)
    return finished, made


def test_decks_run_side_by_side_and_finish_as_they_end(monkeypatch, tmp_path):
    print("three decks start together and are finished in the order they end, in both orders")
    finished, _ = _stand_in_decks(monkeypatch, tmp_path, {"wake": 2, "codes": 6, "powerdown": 4})
    bench.main()
    assert finished == ["wake", "powerdown", "codes"]
    finished, _ = _stand_in_decks(monkeypatch, tmp_path, {"wake": 5, "codes": 1, "powerdown": 3})
    bench.main()
    assert finished == ["codes", "powerdown", "wake"]


def test_a_failed_deck_stops_the_others(monkeypatch, tmp_path):
    print("the wake-up deck fails first: the bench stops and the two running decks are killed")
    finished, made = _stand_in_decks(monkeypatch, tmp_path, {"wake": 1, "codes": 50, "powerdown": 50},
                                     failing=("wake",))
    with pytest.raises(bench.BenchError):
        bench.main()
    assert finished == ["wake"]
    assert made["codes"].process.killed and made["powerdown"].process.killed
