"""Plot OUT and READY of a wake bench run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.wake import NAMES
from measure.waveform import read_wrdata


def main(data, png):
    print(f"plotting {data} into {png}")
    time, signal = read_wrdata(data, NAMES)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    upper.plot(time * 1e3, signal["out"], color="tab:blue")
    upper.set_ylabel("OUT (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e3, signal["ready"], color="tab:red")
    lower.plot(time * 1e3, signal["pd"], color="tab:gray", linestyle="--")
    lower.set_ylabel("READY, PD (V)")
    lower.set_xlabel("time (ms)")
    lower.grid(True, alpha=0.3)
    upper.set_title("Coeta wake-up at tt, 27 C, 1.8 V, trim 256 (schematic)")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
