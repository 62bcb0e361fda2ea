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
