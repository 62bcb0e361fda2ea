"""Start-up bench: the macro's supply events and the core alone, side by side"""

import importlib.util
import os
import subprocess
import sys
import time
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


class Run:
    """One deck's ngspice process in its own folder."""

    def __init__(self, name, deck, sub, sequencer, run_folder, header, netlist):
        self.name = name
        self.folder = (run_folder / sub).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if sequencer:
            link = self.folder / wake.VVP_LINK
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(wake.VVP)
        (self.folder / "run.sp").write_text(wake.compose(BENCHES / deck, header, netlist))
        print(f"{name} deck: ngspice in {self.folder}", flush=True)
        self.start = time.monotonic()
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT)

    def stop(self):
        """End the process if it still runs, as after the other deck has failed."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def finish(self):
        """Check the ended run's exit status and log."""
        status = self.process.wait()
        self.log.close()
        minutes = (time.monotonic() - self.start) / 60
        wake.check_log(self.name, (self.folder / "run.log").read_text(errors="replace"))
        if status != 0:
            raise wake.BenchError(f"{self.name} deck: ngspice exited {status} after {minutes:.1f} min")
        print(f"{self.name} deck: simulated in {minutes:.1f} min", flush=True)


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
            runs.append(Run(name, deck, sub, sequencer, run_folder, header, netlist))
        running = list(runs)
        while running:
            for run in [run for run in running if run.process.poll() is not None]:
                run.finish()
                running.remove(run)
            if running:
                time.sleep(POLL)
    finally:
        for run in runs:
            run.stop()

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
