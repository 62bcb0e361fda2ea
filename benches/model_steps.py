"""Trim steps of the real-number model from the netlist's capacitors."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.model import read_transfer, transfer_steps  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from model import BITS, STATES, build_model, capacitors, run_model  # noqa: E402

# The steps over the mean step depend on Ci(code) alone, so the core level and the
# integrator's level terms are set to a plain 1 V and zero here. The model bench's own
# parameter file gives the transfer in volts (make model-transfer).
NEUTRAL = {"vcm": 0.0, "vos": 0.0, "ota_gain": 1e12, "cp_units": 0.0, "injection": 0.0, "core_rout": 1.0,
           "kick": 0.0}


def write_params(path, caps):
    lines = ["# Coeta model parameters: capacitors from the netlist, a 1 V core and no level terms",
             "temp_points = 1", "temp_0 = 27"]
    lines += [f"vcore_t0_s{state} = 1.0" for state in range(STATES)]
    lines += [f"{name}_t0 = {value:g}" for name, value in NEUTRAL.items()]
    for name in ["cs_units", "ci_fixed_units"] + [f"cdac_bit{bit}_units" for bit in range(BITS)]:
        lines.append(f"{name} = {caps[name]}")
    lines += ["unit_cap_f = 9.25e-15", "core_load_units = 0", "precharge_tau_s = 12e-6"]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    caps = capacitors(netlist, (ROOT / "analog" / "coeta.sp").read_text())
    print("capacitors from the netlist: " + ", ".join(f"{name} {value}" for name, value in caps.items()), flush=True)
    params = folder / "coeta_params.txt"
    write_params(params, caps)
    binary = build_model(folder)
    print("model: 512-code transfer", flush=True)
    outputs = read_transfer(run_model(binary, params, "+mode=transfer"))
    steps, low, high = transfer_steps(outputs)
    worst = int(min(range(len(steps)), key=lambda code: min(steps[code], 2 * steps.mean() - steps[code])))
    print(f"worst step from code {worst} to {worst + 1}: {steps[worst]:.4f} mV")
    print(f"step_min_ratio = {low:.6g}")
    print(f"step_max_ratio = {high:.6g}")
    print(f"step_min_mv = {steps.min():.6g}")
    print(f"step_max_mv = {steps.max():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, subprocess.CalledProcessError) as problem:
        print(f"model steps bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
