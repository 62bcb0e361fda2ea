"""Trim code of the integration-capacitor CDAC for a target output."""

import argparse

from measure.waveform import MeasureError, report, run

# Ci(code) = FIXED_UNITS + (CODES - 1 - code) unit cells; OUT is inversely proportional to Ci
FIXED_UNITS = 1978
CODES = 512
MID_CODE = 256


def integration_units(code):
    """Ci at a code, in unit cells."""
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} is outside 0 to {CODES - 1}")
    return FIXED_UNITS + (CODES - 1 - code)


def trim_code(out_measured, target, code=MID_CODE):
    """The code that brings out_measured, taken at code, nearest to target; clamped to the range."""
    if not out_measured > 0 or not target > 0:
        raise MeasureError(f"output {out_measured} and target {target} must both be positive")
    wanted = integration_units(code) * out_measured / target
    ideal = CODES - 1 - (wanted - FIXED_UNITS)
    best = min(range(CODES), key=lambda c: abs(integration_units(code) * out_measured / integration_units(c) - target))
    return best, ideal


def predicted_output(out_measured, code_measured, code):
    """Output at code, from one taken at code_measured, by the ratio of Ci."""
    return out_measured * integration_units(code_measured) / integration_units(code)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=float, help="output (V) measured at --code")
    parser.add_argument("--code", type=int, default=MID_CODE)
    parser.add_argument("--target", type=float, default=0.600)
    args = parser.parse_args(argv)
    code, ideal = trim_code(args.out, args.target, args.code)
    report({"trim_code": code, "trim_code_ideal": ideal,
            "predicted_v": predicted_output(args.out, args.code, code)})


if __name__ == "__main__":
    run(main)
