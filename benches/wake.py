"""Wake bench: the wake-up at code 256, the trim-code run and the power-down entries, side by side"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

sys.path.insert(0, str(ROOT))

# ngspice's own words for a failed run are the trim bench's
from measure.trimrun import TrimError, check_printed  # noqa: E402

# Cells that $SIGNOFF_NETLIST brings; the decks' own copies of them are left out
CELLS = ("refgen", "biasgen", "ota", "cdac", "integrator", "phasegen", "swdrv", "sequencer")
VVP = ROOT / "build" / "rtl" / "coeta_sequencer.vvp"
VVP_LINK = "sequencer.vvp"

# Deck, folder inside the run folder, the post script's arguments after the record, and
# the prefix of its figures
DECKS = {
    "wake": ("wake.sp", ".", ["-m", "measure.wake", "wake.dat", "--latch", "latch.dat", "--vdd", "{vdd}"], ""),
    "codes": ("codes.sp", "codes", ["-m", "measure.codes", "codes.dat", "--latch", "latch.dat"], ""),
    "powerdown": ("powerdown.sp", "powerdown", ["-m", "measure.powerdown", "powerdown.dat", "--latch", "latch.dat"],
                  "pd_"),
}

# The power-down entry deck runs here at these corners only. At fast_hot the powerdown
# bench runs the same deck for the power-down current row, and its entries are judged there.
POWERDOWN_CORNERS = ("tt", "slow_cold")

# Seconds between looks at the running decks; a deck's time is read to within this
POLL = 5


class BenchError(RuntimeError):
    """A deck that did not run through, or whose record gave no figures."""


def include_lines(path, drop_cells):
    """A bench include file's lines, with its includes made absolute and the cells' own copies dropped."""
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if found:
            target = (path.parent / found[1]).resolve()
            if drop_cells and target.parent == ROOT / "analog" and target.stem in CELLS:
                lines.append(f"* {target.name} comes from the sign-off netlist")
                continue
            line = f".include {target}"
        lines.append(line.replace(f"$ROOT/build/rtl/{VVP.name}", f"./{VVP_LINK}"))
    return lines


def compose(deck, header, netlist):
    """The deck with the sign-off header and netlist first and macro.inc written in."""
    lines = deck.read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        found = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if found and found[1] == "macro.inc":
            text += include_lines(BENCHES / "macro.inc", drop_cells=True)
        elif found:
            text.append(f".include {(deck.parent / found[1]).resolve()}")
        else:
            text.append(line)
    return "\n".join(text) + "\n"


def check_log(name, log):
    """Raise on an ngspice error, a transient operating point or a stepping search that ended failed."""
    try:
        check_printed(f"the {name} deck", log)
    except TrimError as problem:
        raise BenchError(str(problem)) from None


class DeckRun:
    """One deck's ngspice process in its own folder, started at once and finished later."""

    def __init__(self, name, deck_file, folder, header, netlist, sequencer=True):
        self.name = name
        self.folder = folder.resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if sequencer:
            link = self.folder / VVP_LINK
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(VVP)
        (self.folder / "run.sp").write_text(compose(deck_file, header, netlist))
        print(f"{name} deck: ngspice in {self.folder}", flush=True)
        self.start = time.monotonic()
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT)

    def stop(self):
        """End the deck's own ngspice process if it still runs, as after another deck has failed."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def ended(self, minutes):
        """Check the ended run's exit status and log."""
        status = self.process.wait()
        self.log.close()
        check_log(self.name, (self.folder / "run.log").read_text(errors="replace"))
        if status != 0:
            raise BenchError(f"{self.name} deck: ngspice exited {status} after {minutes:.1f} min")
        print(f"{self.name} deck: simulated in {minutes:.1f} min", flush=True)


class Deck(DeckRun):
    """One of the wake bench's decks, with the post script that reads its records."""

    def __init__(self, name, run_folder, header, netlist):
        deck_file, sub, self.post, self.prefix = DECKS[name]
        super().__init__(name, BENCHES / deck_file, run_folder / sub, header, netlist)

    def finish(self, vdd, minutes):
        """Check the ended run and print its post script's figures."""
        self.ended(minutes)
        arguments = [argument.format(vdd=vdd) for argument in self.post]
        result = subprocess.run([sys.executable, *arguments], cwd=self.folder,
                                env=dict(os.environ, PYTHONPATH=str(ROOT)),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(prefixed(result.stdout, self.prefix), end="", flush=True)
        if result.returncode != 0:
            raise BenchError(f"{self.name} deck: {' '.join(arguments[:2])} gave no figures")


def finish_as_they_end(runs, finish, poll):
    """Call finish(run, minutes) as each run's process ends; a failure stops the runs still going."""
    try:
        running = list(runs)
        while running:
            for run in [run for run in running if run.process.poll() is not None]:
                finish(run, (time.monotonic() - run.start) / 60)
                running.remove(run)
            if running:
                time.sleep(poll)
    finally:
        for run in runs:
            run.stop()


def prefixed(text, prefix):
    """A post script's output with the prefix put before each figure's name."""
    return re.sub(r"(?m)^(\w+ = )", lambda found: prefix + found[1], text)


def chosen_decks(setting):
    """The decks that WAKE_DECKS names, in the bench's order; an unknown or empty name stops the bench."""
    chosen = [name.strip() for name in setting.split(",")]
    unknown = [name for name in chosen if name not in DECKS]
    if unknown:
        raise BenchError(f"WAKE_DECKS names {', '.join(repr(name) for name in unknown)}; the decks are "
                         f"{', '.join(DECKS)}")
    return [name for name in DECKS if name in chosen]


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    chosen = chosen_decks(os.environ.get("WAKE_DECKS", ",".join(DECKS)))
    if not VVP.exists():
        raise BenchError(f"{VVP} is missing: make rtl builds it")
    for name in DECKS:
        if name not in chosen:
            print(f"{name} deck: not run, since WAKE_DECKS is {','.join(chosen)}; its rows have no figure",
                  flush=True)
    if "powerdown" in chosen and corner not in POWERDOWN_CORNERS:
        print(f"powerdown deck: not run at {corner}, where the powerdown bench runs it", flush=True)
        chosen.remove("powerdown")

    # Every deck starts at once, each an ngspice process of its own
    # Run one after the other, the wake-up and trim-code decks made this worker the longest
    # of the run; side by side, the trim-code deck alone sets its length. Each deck is
    # finished as it ends, so a failed one stops the others at once.
    decks = [Deck(name, run_folder, header, netlist) for name in chosen]
    finish_as_they_end(decks, lambda deck, minutes: deck.finish(vdd, minutes), POLL)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as problem:
        print(f"wake bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
