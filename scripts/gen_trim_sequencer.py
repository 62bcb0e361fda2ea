"""Write benches/trim_sequencer.inc, the trim bench's stand-in for the sequencer's outputs."""

from pathlib import Path

PORTS = (["VDD", "VSS", "CLK", "RST_N", "PD", "DEM_EN"] + [f"TRIM{i}" for i in range(9)]
         + [f"{bus}{i}" for bus in ("RA", "RB", "RC") for i in range(16)] + [f"TQ{i}" for i in range(9)]
         + ["SMP_EN", "RST_EN", "VCMZ_EN", "HOLD_EN", "PRE_EN", "SUQ", "PDQ", "READYQ"])

# Rotation buses, active high: offset of the first high period from the unit, its length, and
# the units high in state 0
ROTATION = (("ra", 0, 1, range(0, 1)), ("rb", -10, 10, range(1, 11)), ("rc", 1, 5, range(11, 16)))

# Conversion of 18 periods: samples in periods 0 to 15, REF at VSS in 16 and 17, the hold in
# the low half of 17. Each enable: first period, last period (exclusive).
SAMPLES = 16
PERIODS = 18
ENABLES = (("rst_en", 0, 1), ("smp_en", 0, SAMPLES), ("vcmz_en", SAMPLES, PERIODS), ("hold_en", PERIODS - 1, PERIODS))
PRECHARGE_LAST = SAMPLES - 2


def deck():
    lines = ["* Sequencer stand-in for the trim bench, written by scripts/gen_trim_sequencer.py", "",
             "* The logic's outputs in steady operation, so that one conversion runs from an",
             "* active operating point without the wake-up. Each output swings to {vdd} through",
             "* the 2 kOhm and few-ns edges of the d_cosim view. The deck sets dem to 1 for the",
             "* rotation, or to 0 to freeze it in state 0 as DEM_EN low does.",
             "*",
             "* The deck starts CLK high, so that its operating point lies inside period 0 with Ci",
             "* in reset and the OTA in unity gain. Period 0 needs no warm-up before it.",
             ".subckt sequencer " + " ".join(PORTS), ".param period=30.5176u", "",
             "* Rotation, one state a period, 16 periods a turn"]
    for name, first, length, frozen_on in ROTATION:
        for unit in range(16):
            start = (unit + first) % 16
            low, high = ("{dem > 0.5 ? 0 : vdd}", "{vdd}") if unit in frozen_on else ("0", "{dem > 0.5 ? vdd : 0}")
            lines.append(f"v{name}{unit} drive_{name}{unit} VSS pulse({low} {high} {{({start}-16)*period+5n}} 2n 2n "
                         f"{{{length}*period-2n}} {{16*period}})")
            lines.append(f"r{name}{unit} drive_{name}{unit} {name.upper()}{unit} 2k")

    lines += ["", f"* One conversion of {PERIODS} periods"]
    for name, first, last in ENABLES:
        rise, fall = f"{{{first}*period+5n}}", f"{{{last}*period+5n}}"
        start = "0 {vdd}" if first == 0 else f"0 0 {rise} 0 {{{first}*period+7n}} {{vdd}}"
        lines.append(f"v{name} drive_{name} VSS pwl({start} {fall} {{vdd}} {{{last}*period+7n}} 0)")
        lines.append(f"r{name} drive_{name} {name.upper()} 2k")

    lines += ["", "* Precharge of OUT",
              "* It ends two periods before the REF step, so the first hold starts from OUT near VCORE",
              "* as after a wake-up.",
              f"vpre_en drive_pre_en VSS pwl(0 {{vdd}} {{{PRECHARGE_LAST}*period+5n}} {{vdd}} "
              f"{{{PRECHARGE_LAST}*period+7n}} 0)",
              "rpre_en drive_pre_en PRE_EN 2k", "",
              "* Active, no start-up pulse", "rsu SUQ VSS 2k", "rpdq PDQ VSS 2k", "rready READYQ VSS 2k", "",
              "* Trim code straight from the pins, which the bench sets before each run"]
    lines += [f"rtq{i} TRIM{i} TQ{i} 2k" for i in range(9)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent.parent / "benches" / "trim_sequencer.inc"
    print(f"writing {target}")
    target.write_text(deck())
    print(f"{PERIODS}-period conversion, REF at VSS from period {SAMPLES}, hold in period {PERIODS - 1}")
