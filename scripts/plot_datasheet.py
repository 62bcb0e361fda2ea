"""Datasheet plots from one folder of bench runs (make plots)."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.boxtc import read_states
from measure.line import NAMES as LINE_NAMES
from measure.wake import NAMES as WAKE_NAMES
from measure.waveform import MeasureError, load_table, read_wrdata

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6.4, 3.8)
DPI = 90


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}")


def run_file(runs, bench, corner, name):
    """The file that a run of bench at corner wrote, from the first folder that has it."""
    for folder in runs:
        path = folder / "spec" / bench / corner / name
        if path.exists():
            return path
    raise MeasureError(f"no {bench} run at {corner} with {name} in {', '.join(map(str, runs))}; run make plots")


def temperature(runs, out):
    """The 16 static states of the core and their mean over 0 C to 70 C at three corners."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        temps, vcore, _ = read_states(run_file(runs, "tc", corner, "tc.dat"))
        for state in vcore:
            axis.plot(temps, state * 1e3, color=COLOURS[corner], alpha=0.25, linewidth=0.7)
        axis.plot(temps, vcore.mean(axis=0) * 1e3, color=COLOURS[corner], linewidth=2, label=f"{corner}, mean")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VCORE (mV)")
    axis.set_title("Core output, 16 rotation states and their mean (extracted refgen, tc bench)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "core_temperature.png")


def wake(runs, out):
    """OUT and READY from PD release at tt."""
    time, signal = read_wrdata(run_file(runs, "wake", "tt", "wake.dat"), WAKE_NAMES)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=[3, 1])
    upper.plot(time * 1e3, signal["out"], color="tab:blue")
    upper.set_ylabel("OUT (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e3, signal["ready"], color="tab:red", label="READY")
    lower.plot(time * 1e3, signal["pd"], color="tab:gray", linestyle="--", label="PD")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ms)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=8, loc="center right")
    upper.set_title("Wake-up at tt, 27 C, 1.8 V, code 256 (wake bench, extracted refgen)", fontsize=9)
    save(figure, out / "wake_tt.png")


def line(runs, out):
    """OUT against its level at 1.62 V through the supply step, at three corners."""
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=[1, 2])
    for corner in CORNERS:
        time, signal = read_wrdata(run_file(runs, "line", corner, "line.dat"), LINE_NAMES)
        period = 30.5176e-6
        base = np.mean(signal["out"][(time > 37.2 * period) & (time < 40.2 * period)])
        keep = time > 36.8 * period
        upper.plot(time[keep] * 1e3, signal["supply"][keep], color=COLOURS[corner], label=corner)
        lower.plot(time[keep] * 1e3, (signal["out"][keep] - base) * 1e3, color=COLOURS[corner], label=corner)
    upper.set_ylabel("VDD (V)")
    upper.grid(True, alpha=0.3)
    lower.set_ylabel("OUT - OUT at 1.62 V (mV)")
    lower.set_xlabel("time (ms)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=8)
    upper.set_title("Line regulation: VDD stepped from 1.62 V to 1.98 V (line bench, extracted refgen)", fontsize=9)
    save(figure, out / "line.png")


def noise(runs, out):
    """Output noise density of the core from .noise, scaled to OUT."""
    data = load_table(run_file(runs, "noise", "tt", "noise.dat"), ["onoise_spectrum"])
    found = re.search(r"(?m)^vcore_v = (\S+)", run_file(runs, "noise", "tt", "run.log").read_text())
    if not found:
        raise MeasureError("the noise run printed no vcore_v")
    gain = 0.600 / float(found[1])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(data[:, 0], data[:, 1] * gain * 1e6, color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density at OUT (uV/rtHz)")
    axis.set_title("Noise of refgen scaled to OUT, an estimate from .noise at tt (noise bench)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, out / "noise_estimate.png")


def transfer(path, out):
    """OUT over the 512 codes and the step between neighbours, from the model's record."""
    rows = [line.split()[1:3] for line in Path(path).read_text().splitlines() if line.startswith("code ")]
    data = np.array(rows, dtype=float) if rows else np.zeros((0, 2))
    if data.shape != (512, 2) or not np.array_equal(data[:, 0], np.arange(512)):
        raise MeasureError(f"{path} should hold 512 lines 'code N OUT' for codes 0 to 511")
    codes, level = data[:, 0], data[:, 1]
    # Each step as a part trimmed at that code sees it, with OUT there at 0.600 V
    step = np.diff(level) / level[1:] * 0.600 * 1e3
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=[3, 2])
    upper.plot(codes, level, color="tab:blue")
    upper.set_ylabel("OUT (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(codes[1:], step, color="tab:red")
    lower.set_ylabel("step (mV), trimmed part")
    lower.set_xlabel("trim code")
    lower.grid(True, alpha=0.3)
    upper.set_title("Trim transfer at tt, 27 C (real-number model)", fontsize=9)
    save(figure, out / "trim_transfer.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="signoff sim output folders of tc, noise, wake and line")
    parser.add_argument("--transfer", type=Path, help="the model's 512-code record (code, OUT)")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    temperature(args.runs, args.out)
    wake(args.runs, args.out)
    line(args.runs, args.out)
    noise(args.runs, args.out)
    if args.transfer:
        transfer(args.transfer, args.out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError, ValueError) as problem:
        print(f"plot_datasheet: {problem}", file=sys.stderr)
        sys.exit(1)
