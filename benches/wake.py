"""Wake bench: the wake-up at code 256, then the trim-code run"""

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

# Deck, folder inside the run folder, and the post script's arguments after the record
DECKS = {
    "wake": ("wake.sp", ".", ["-m", "measure.wake", "wake.dat", "--latch", "latch.dat", "--vdd", "{vdd}"]),
    "codes": ("codes.sp", "codes", ["-m", "measure.codes", "codes.dat", "--latch", "latch.dat"]),
}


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


def run_deck(name, run_folder, header, netlist, vdd):
    """Simulate one deck in its own folder and print its post script's figures."""
    deck_file, sub, post = DECKS[name]
    folder = (run_folder / sub).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / VVP_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    (folder / "run.sp").write_text(compose(BENCHES / deck_file, header, netlist))
    print(f"{name} deck: ngspice in {folder}", flush=True)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    check_log(name, (folder / "run.log").read_text(errors="replace"))
    if status.returncode != 0:
        raise BenchError(f"{name} deck: ngspice exited {status.returncode} after {minutes:.1f} min")
    print(f"{name} deck: simulated in {minutes:.1f} min", flush=True)
    arguments = [argument.format(vdd=vdd) for argument in post]
    result = subprocess.run([sys.executable, *arguments], cwd=folder, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{name} deck: {' '.join(arguments[:2])} gave no figures")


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
    # The decks run one after the other in one worker, so that the long trim-code run
    # starts with the first specification rows instead of after them
    chosen = chosen_decks(os.environ.get("WAKE_DECKS", "wake,codes"))
    if not VVP.exists():
        raise BenchError(f"{VVP} is missing: make rtl builds it")
    for name in DECKS:
        if name in chosen:
            run_deck(name, run_folder, header, netlist, vdd)
        else:
            print(f"{name} deck: not run, since WAKE_DECKS is {','.join(chosen)}; its rows have no figure",
                  flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as problem:
        print(f"wake bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
