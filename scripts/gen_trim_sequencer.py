"""Write benches/trim_sequencer.inc, the trim bench's stand-in for the sequencer's outputs."""

from pathlib import Path

PORTS = (["VDD", "VSS", "CLK", "RST_N", "PD", "DEM_EN"] + [f"TRIM{i}" for i in range(9)]
         + [f"{bus}_N{i}" for bus in ("RA", "RB", "RC") for i in range(16)] + [f"TQ{i}" for i in range(9)]
         + ["SMP_EN", "RST_EN", "VCMZ_EN", "HOLD_EN", "PRE_EN", "SUQ", "PDQ", "READYQ"])

# Branch of each rotation bus: state of its first low period relative to the unit, and its length
ROTATION = (("ra", 0, 1), ("rb", -10, 10), ("rc", 1, 5))
# One conversion after two periods of reset, in which the OTA recovers from the operating
# point's saturated state: enable, first period, last period (exclusive)
WARMUP = 2
ENABLES = (("rst_en", 0, WARMUP + 1), ("smp_en", WARMUP, WARMUP + 16), ("vcmz_en", WARMUP + 16, WARMUP + 17),
           ("hold_en", WARMUP + 16, WARMUP + 17))


def deck():
    lines = ["* Sequencer stand-in for the trim bench, written by scripts/gen_trim_sequencer.py", "",
             "* The logic's outputs in steady operation, so that one conversion runs from an",
             "* active operating point without the 32-cycle wake-up. Each output has the",
             "* 2 kOhm and few-ns edges of the d_cosim view.",
             ".subckt sequencer " + " ".join(PORTS), ".param period=30.5176u", "",
             "* Rotation, one state a period, 16 periods a turn"]
    for name, first, length in ROTATION:
        for unit in range(16):
            start = (unit + first) % 16
            lines.append(f"v{name}{unit} drive_{name}{unit} VSS pulse(1.8 0 {{({start}-16)*period+5n}} 2n 2n "
                         f"{{{length}*period-2n}} {{16*period}})")
            lines.append(f"r{name}{unit} drive_{name}{unit} {name.upper()}_N{unit} 2k")
    lines += ["", f"* One conversion from period {WARMUP}, after {WARMUP} periods of Ci reset"]
    for name, first, last in ENABLES:
        rise, fall = f"{{{first}*period+5n}}", f"{{{last}*period+5n}}"
        start = "0 1.8" if first == 0 else f"0 0 {rise} 0 {{{first}*period+7n}} 1.8"
        lines.append(f"v{name} drive_{name} VSS pwl({start} {fall} 1.8 {{{last}*period+7n}} 0)")
        lines.append(f"r{name} drive_{name} {name.upper()} 2k")
    lines += ["", "* Precharge of OUT until the conversion's last sample",
              f"vpre_en drive_pre_en VSS pwl(0 1.8 {{{WARMUP + 14}*period}} 1.8 {{{WARMUP + 14}*period+2n}} 0)", "rpre_en drive_pre_en PRE_EN 2k", "",
              "* Active, no start-up pulse", "rsu SUQ VSS 2k", "rpdq PDQ VSS 2k", "rready READYQ VSS 2k", "",
              "* Trim code straight from the pins, which the bench sets before each run"]
    lines += [f"rtq{i} TRIM{i} TQ{i} 2k" for i in range(9)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent.parent / "benches" / "trim_sequencer.inc"
    print(f"writing {target}")
    target.write_text(deck())
