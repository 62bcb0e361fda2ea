"""Figures of the real-number model bench."""

import argparse
import re

import numpy as np

from measure.waveform import MeasureError, report, run

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEPPING = re.compile(r"gmin stepping|gmin step|source stepping|source step|supplies reduced|transient op",
                      re.IGNORECASE)
# ngspice's first route after a failed direct iteration, which every operating point of this
# design takes; any further route is a fallback
DYNAMIC_GMIN = re.compile(r"^(Note: )?(Starting dynamic gmin stepping|Dynamic gmin stepping completed)$")


def solver_fallbacks(text):
    """Lines of an ngspice log that show an operating point reached past dynamic gmin stepping."""
    return [line.strip() for line in text.splitlines()
            if STEPPING.search(line) and not DYNAMIC_GMIN.match(line.strip())]


def dynamic_gmin_count(text):
    """Operating points that ngspice reached by its dynamic gmin stepping."""
    return len(re.findall(r"(?m)^(?:Note: )?Dynamic gmin stepping completed\s*$", text))


# Events of ngspice's operating-point search: each search that needs help starts with dynamic
# gmin stepping, and a failed route must be followed by a completed one before the next search
SEARCH_EVENT = re.compile(r"(?mi)^.*?(starting dynamic gmin stepping|gmin stepping failed|source stepping failed"
                          r"|stepping completed)")


def unfinished_searches(text):
    """Lines of failed stepping routes after which the same search completed no other route."""
    unfinished, pending = [], None
    for found in SEARCH_EVENT.finditer(text):
        event = found[1].lower()
        if event.startswith("starting dynamic"):
            if pending:
                unfinished.append(pending)
            pending = None
        elif event.endswith("failed"):
            pending = found[0].strip()
        else:
            pending = None
    if pending:
        unfinished.append(pending)
    return unfinished


def check_solver(text, what):
    """Fail on an ngspice error, a transient operating point, or a search that ended on a failed route."""
    if re.search(r"(?mi)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted", text):
        raise MeasureError(f"ngspice failed in {what}")
    if re.search(r"(?i)transient op started", text):
        raise MeasureError(f"the operating point of {what} fell back to a transient start")
    unfinished = unfinished_searches(text)
    if unfinished:
        raise MeasureError(f"the operating point search of {what} ended on '{unfinished[0]}'")


def read_values(text, names):
    """The numbers printed as 'name = number' for each of names; each must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"'{name} = number' appears {len(found)} times, expected once")
        if not re.fullmatch(NUMBER, found[0]):
            raise MeasureError(f"{name} = {found[0]} is not a number")
        value = float(found[0])
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        values[name] = value
    return values


def ota_point(inn, out, level):
    """INN - INP at which the OTA's output crosses level, and the gain there.

    inn holds the inverting input's levels against a fixed INP, in any order, so the output
    falls as inn rises. Two points that bracket level are enough.
    """
    inn, out = np.asarray(inn, float), np.asarray(out, float)
    if len(inn) < 2 or len(inn) != len(out):
        raise MeasureError("the OTA points need two or more inputs, each with its output")
    order = np.argsort(inn)
    inn, out = inn[order], out[order]
    if np.any(np.diff(inn) <= 0):
        raise MeasureError("two OTA points share one input level")
    above = out > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) != 1 or len(rises) != 0:
        raise MeasureError(f"the OTA output crosses {level} V {len(falls)} times falling and {len(rises)} times "
                           "rising, expected once falling")
    index = falls[0]
    x0, x1, y0, y1 = inn[index], inn[index + 1], out[index], out[index + 1]
    crossing = x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    lo, hi = max(index - 1, 0), min(index + 2, len(inn) - 1)
    gain = -(out[hi] - out[lo]) / (inn[hi] - inn[lo])
    if gain <= 0:
        raise MeasureError("the OTA gain at the crossing is not positive")
    return float(crossing), float(gain)


def offset_at_zero(offset_at_level, gain, level):
    """Input offset SUM - REF extrapolated to a zero output, from the one at level."""
    return offset_at_level + level / gain


def step_capacitance(sum_before, sum_after, out_before, out_after, ci_units):
    """Summing-node parasitic in unit cells, from the REF step: OTAOUT moves by dSUM (1 + Cp/Ci)."""
    moved = sum_after - sum_before
    if abs(moved) < 0.05:
        raise MeasureError(f"the summing node moved {moved * 1e3:.3g} mV at the REF step, under 50 mV")
    return ci_units * ((out_after - out_before) / moved - 1.0)


def injection_units(out, vcore, vos, gain, cp_units, vcm, ci_units, cs_units, samples=16):
    """Charge left in Ci by the switches, in volt-units, from a conversion with a known VCORE."""
    g = samples * cs_units / ci_units
    return ci_units * (out * (1.0 + (1.0 + g) / gain) - g * vcore - (1.0 + g) * vos) + cp_units * vcm


def agreement(model, transistor):
    """Largest |model - transistor| in mV over the shared temperatures, and its temperature."""
    if not model or set(model) != set(transistor):
        raise MeasureError(f"model temperatures {sorted(model)} and transistor ones {sorted(transistor)} differ")
    worst = max(sorted(model), key=lambda temp: abs(model[temp] - transistor[temp]))
    return abs(model[worst] - transistor[worst]) * 1e3, worst


def box_tc_ppm(out_by_temp, reference=27.0):
    """(max - min) / (OUT at reference) / span of temperature, in ppm/C."""
    if reference not in out_by_temp or len(out_by_temp) < 2:
        raise MeasureError(f"the box coefficient needs OUT at {reference} C and one other temperature")
    temps = sorted(out_by_temp)
    values = [out_by_temp[temp] for temp in temps]
    if out_by_temp[reference] <= 0:
        raise MeasureError("OUT at the reference temperature is not positive")
    return (max(values) - min(values)) / out_by_temp[reference] / (temps[-1] - temps[0]) * 1e6


def transfer_steps(outputs, scale_to=0.600):
    """Steps of a transfer of consecutive codes, each scaled to a part trimmed at its own code.

    A step is scaled by scale_to / OUT(code), as for a part whose trim lands at that code. Returns
    the scaled steps in mV and the smallest and largest raw step over the mean raw step.
    """
    outputs = np.asarray(outputs, float)
    if len(outputs) < 3 or np.any(outputs <= 0):
        raise MeasureError(f"the transfer has {len(outputs)} codes or an output that is not positive")
    raw = np.diff(outputs)
    mean = (outputs[-1] - outputs[0]) / (len(outputs) - 1)
    if mean <= 0:
        raise MeasureError("the transfer does not rise with the code")
    steps = raw * scale_to / outputs[:-1] * 1e3
    return steps, float(np.min(raw) / mean), float(np.max(raw) / mean)


def read_transfer(text, codes=512):
    """Lines 'code N OUT' of a model transfer record, every code once and in order."""
    rows = re.findall(rf"(?m)^code (\d+) ({NUMBER})\s*$", text)
    numbers = [int(code) for code, _ in rows]
    if numbers != list(range(codes)):
        raise MeasureError(f"the transfer record holds {len(rows)} codes, not 0 to {codes - 1} in order")
    return [float(value) for _, value in rows]


def read_temperature(text):
    """Lines 'temp T OUT' of a model record over temperature, rising in T."""
    rows = [(float(temp), float(value)) for temp, value in re.findall(rf"(?m)^temp ({NUMBER}) ({NUMBER})\s*$", text)]
    if len(rows) < 3 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise MeasureError(f"the temperature record holds {len(rows)} points, or a temperature that does not rise")
    return dict(rows)


def read_cycles(text):
    """Counts of a power-down and wake record; the cycles must all have run."""
    values = read_values(text, ["cycles", "ready_errors", "band_errors", "settled_v"])
    if values["cycles"] < 1:
        raise MeasureError("the cycle record ran no cycles")
    return values


def transfer_figures(text):
    outputs = read_transfer(text)
    steps, low, high = transfer_steps(outputs)
    return {"out_code0_v": outputs[0], "out_code256_v": outputs[256], "out_code511_v": outputs[511],
            "step_min_mv": float(steps.min()), "step_max_mv": float(steps.max()),
            "step_code256_mv": float(steps[256]), "step_min_ratio": low, "step_max_ratio": high}


def temperature_figures(text):
    out = read_temperature(text)
    return {"out_0c_v": out[min(out)], "out_27c_v": out.get(27.0, float("nan")), "out_70c_v": out[max(out)],
            "out_min_v": min(out.values()), "out_max_v": max(out.values()), "tc_out_ppm": box_tc_ppm(out)}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["transfer", "temperature", "cycles"])
    parser.add_argument("path", help="output of the model's record")
    args = parser.parse_args(argv)
    print(f"reading the model's {args.record} record {args.path}")
    try:
        with open(args.path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {args.path}: {error}") from None
    if args.record == "transfer":
        report(transfer_figures(text))
    elif args.record == "temperature":
        report(temperature_figures(text))
    else:
        values = read_cycles(text)
        report(values)
        if values["ready_errors"] or values["band_errors"]:
            raise MeasureError(f"{values['ready_errors']:g} cycles with READY off its count and "
                               f"{values['band_errors']:g} with OUT outside its band")


if __name__ == "__main__":
    run(main)
