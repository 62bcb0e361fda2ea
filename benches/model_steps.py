"""Trim steps of the real-number model at one corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.model import read_transfer, transfer_steps  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from model import build_model, capacitors, dc_blocks, run_model, write_params  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = (ROOT / "analog" / "coeta.sp").read_text()
    caps = capacitors(netlist, top)
    print("capacitors from the netlist: " + ", ".join(f"{name} {value}" for name, value in caps.items()), flush=True)

    # DC block runs only
    # The summing node's parasitic is its wire load here, and the kick residue and the switch
    # charge are left out: they need the integrator's transient, and the steps over the mean
    # step change by a few parts in a thousand with them (model bench, make model-transfer).
    blocks = dc_blocks(folder, vdd, caps)
    wire = re.search(r"(?mi)^cw_sum\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)f\s*$", top)
    if not wire:
        raise MeasureError("analog/coeta.sp has no wire load cw_sum in fF")
    for one in blocks.values():
        one.update(cp_units=float(wire[1]) * 1e-15 / one["unit_cap_f"], injection=0.0, kick=0.0)
    params = folder / "coeta_params.txt"
    write_params(params, caps, blocks)

    binary = build_model(folder)
    print(f"model: 512-code transfer at {temp:g} C", flush=True)
    outputs = read_transfer(run_model(binary, params, "+mode=transfer", f"+temp_c={temp:g}"))
    steps, low, high = transfer_steps(outputs)
    raw = [b - a for a, b in zip(outputs, outputs[1:])]
    print(f"smallest step from code {raw.index(min(raw))}, largest from code {raw.index(max(raw))}")
    print(f"step_min_ratio = {low:.6g}")
    print(f"step_max_ratio = {high:.6g}")
    print(f"step_min_mv = {steps.min():.6g}")
    print(f"step_max_mv = {steps.max():.6g}")
    print(f"out_code256_v = {outputs[256]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as problem:
        print(f"model steps bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
