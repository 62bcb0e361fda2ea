"""Start-up bench: the macro's supply events and the core alone, side by side"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Deck assembly and log checks are the wake bench's
SPEC = importlib.util.spec_from_file_location("wake_bench", BENCHES / "wake.py")
wake = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wake)

# Deck, its folder inside the run folder, and whether it runs the sequencer
# The core alone runs in a deck of its own: in the macro's deck its extracted refgen was
# solved at every time point of the macro's clock edges, about a third of that deck's time.
DECKS = (("macro", "startup.sp", ".", True), ("core", "startup_core.sp", "core", False))

# Seconds between looks at the running decks
POLL = 5


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    if not wake.VVP.exists():
        raise wake.BenchError(f"{wake.VVP} is missing: make rtl builds it")

    # Both decks at once; a failed one stops the other
    runs = []
    try:
        for name, deck, sub, sequencer in DECKS:
            runs.append(wake.DeckRun(name, BENCHES / deck, run_folder / sub, header, netlist, sequencer))
    except BaseException:
        for run in runs:
            run.stop()
        raise
    wake.finish_as_they_end(runs, lambda run, minutes: run.ended(minutes), POLL)

    # Figures from both records
    arguments = ["-m", "measure.startup", "startup.dat", "--core", "core/core.dat", "--vdd", vdd,
                 "--latch", "latch.dat"]
    result = subprocess.run([sys.executable, *arguments], cwd=run_folder, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise wake.BenchError("measure.startup gave no figures")


if __name__ == "__main__":
    try:
        main()
    except (wake.BenchError, KeyError, OSError) as problem:
        print(f"startup bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
