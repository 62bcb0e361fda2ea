"""Write benches/latch.sp, the trim latch and REF step latch bench."""

import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "latch.sp"

FIRST_EDGE = 5e-6
PERIOD = 30.5176e-6
LAST_PERIOD = 26
RESET_CODE = 256

# Edge placement, from the rising clock edge that starts a period
OUT_DELAY = 5e-9        # the stand-in's outputs move this long after a rising edge
BEFORE_LAT = 0.6e-6     # an asynchronous event before LAT opens (0.98 us after the edge at fast_hot)
INSIDE_LAT = 8e-6       # the middle of LAT
CLOSE = 20e-9           # before or after the falling clock edge that closes LAT
LATE = 1e-6             # after a power-down release, before LAT opens

# Check windows: from just after LAT closes until LAT_N, or P1R_N, starts to fall again
WINDOW_START = 50e-9
WINDOW_LIMIT = 5e-6     # the opening edge is searched for up to this long after the next rising edge
READ_BEFORE_EDGE = 0.5e-6


def edge(n):
    return FIRST_EDGE + n * PERIOD


def fall(n):
    return edge(n) + PERIOD / 2


# Events: period -> list of (time from the edge, kind, value)
# kind "tq": a new TQ code; "pd": PDQ rises at a rising edge (the PD pin); "rst": RST_N,
# PDQ rises at once and TQ goes to its reset code; "release": PDQ falls at a rising edge.
EVENTS = {
    2: [(OUT_DELAY, "tq", 341)],                    # before LAT, bits 0, 2, 4, 6, 8 rise
    3: [(OUT_DELAY, "tq", 170)],                    # before LAT, every bit flips
    4: [(INSIDE_LAT, "tq", 511)],                   # inside LAT
    5: [(INSIDE_LAT, "tq", 0)],                     # inside LAT, every 1 falls
    6: [(PERIOD / 2 + CLOSE, "tq", 341)],           # just after the close: held
    8: [(PERIOD / 2 - CLOSE, "tq", 170)],           # just before the close: taken
    9: [(PERIOD / 2 + CLOSE, "tq", 341)],           # just after the close: held
    11: [(OUT_DELAY, "pd", None)],                  # PD before LAT
    13: [(OUT_DELAY, "release", None), (LATE, "tq", 511)],
    14: [(INSIDE_LAT, "rst", None)],                # RST_N inside LAT
    16: [(OUT_DELAY, "release", None)],
    17: [(OUT_DELAY, "tq", 170)],
    18: [(PERIOD / 2 - CLOSE, "rst", None)],        # RST_N at the close
    20: [(OUT_DELAY, "release", None), (LATE, "tq", 341)],
    21: [(PERIOD / 2 + CLOSE, "rst", None)],        # RST_N just after the close
    23: [(OUT_DELAY, "release", None), (INSIDE_LAT, "tq", 170)],
    24: [(OUT_DELAY, "tq", 511), (BEFORE_LAT, "rst", None)],  # RST_N before LAT
    26: [(OUT_DELAY, "release", None)],
}

# VCMZ_EN high in these periods while not in power-down
VCMZ_PERIODS = {3, 4, 8, 10, 11, 17, 18, 20, 23, 25, 26}

# Supply steps in the hold: (period, level), each from 2 us after the falling edge for 6 us
SUPPLY_STEPS = [(3, "{vdd < 1.9 ? 1.98 : 1.62}"), (7, "{vdd > 1.7 ? 1.62 : 1.98}"),
                (10, "{vdd < 1.9 ? 1.98 : 1.62}")]


def timeline():
    """Every change of PDQ, RST_EN, VCMZ_EN and TQ, in time order, from PD at t = 0."""
    changes = []
    for n in sorted(EVENTS):
        for offset, kind, value in EVENTS[n]:
            changes.append((edge(n) + offset, kind, value))
    return changes


def levels():
    """Piecewise-constant levels and the expected latched code and VZ at each read."""
    changes = timeline()
    pd = True
    code = 0
    points = {"PDQ": [(0, 1)], "RST_EN": [(0, 0)], "VCMZ_EN": [(0, 0)]}
    points.update({f"TQ{bit}": [(0, 0)] for bit in range(9)})

    def put(name, t, level):
        if points[name][-1][1] != level:
            points[name].append((t, level))

    def put_code(t, value):
        for bit in range(9):
            put(f"TQ{bit}", t, value >> bit & 1)

    # Wake at edge 1
    changes = [(edge(1) + OUT_DELAY, "release", None)] + changes
    for n in range(1, LAST_PERIOD + 1):
        t = edge(n) + OUT_DELAY
        changes.append((t, "vcmz", int(n in VCMZ_PERIODS)))
    changes.sort(key=lambda c: c[0])

    for t, kind, value in changes:
        if kind == "tq":
            code = value
            put_code(t, code)
        elif kind == "pd":
            pd = True
            put("PDQ", t, 1)
            put("RST_EN", t, 0)
            put("VCMZ_EN", t, 0)
        elif kind == "rst":
            pd = True
            code = RESET_CODE
            put("PDQ", t, 1)
            put("RST_EN", t, 0)
            put("VCMZ_EN", t, 0)
            put_code(t, code)
        elif kind == "release":
            pd = False
            put("PDQ", t, 0)
            put("RST_EN", t, 1)
        elif kind == "vcmz":
            put("VCMZ_EN", t, 0 if pd else value)

    def at(name, t):
        level = points[name][0][1]
        for when, value in points[name]:
            if when <= t:
                level = value
        return level

    def tq(t):
        return sum(at(f"TQ{bit}", t) << bit for bit in range(9))

    reads = []
    trim_windows = []
    vz_windows = []
    for n in range(1, LAST_PERIOD + 1):
        t_read = edge(n + 1) - READ_BEFORE_EDGE
        in_pd = at("PDQ", t_read) == 1
        # Latched code: TQ at the close of LAT, or TQ itself while PDQ is high
        expected = tq(t_read) if in_pd else tq(fall(n))
        if not in_pd and at("PDQ", fall(n)) == 1:
            expected = tq(t_read)
        vz = 0 if in_pd else at("VCMZ_EN", edge(n) + 0.5 * PERIOD / 2)
        reads.append((t_read, expected, vz))
        # Hold windows with no power-down event inside
        start, end = fall(n) + WINDOW_START, edge(n + 1) + WINDOW_LIMIT
        quiet = all(not (start - 1e-6 <= t <= end) for t, kind, _ in changes if kind in ("pd", "rst", "release"))
        quiet = quiet and at("PDQ", start) == 0 and n < LAST_PERIOD
        if quiet:
            trim_windows.append(start)
    return points, reads, trim_windows


def pwl(name, points):
    text = [f"0 {points[0][1]}"]
    for t, level in points[1:]:
        before = 1 - level
        text.append(f"{t * 1e6:.4f}u {before} {(t + 2e-9) * 1e6:.4f}u {level}")
    low = name.lower()
    return (f"v{low} {low}_lvl 0 pwl({' '.join(text)})\n"
            f"b{low} {low}_src 0 v=v(VDD)*v({low}_lvl)\n"
            f"r{low} {low}_src {name} 1k\n")


def supply():
    text = ["0 {vdd}"]
    for n, level in SUPPLY_STEPS:
        t0 = fall(n) + 2e-6
        t1 = t0 + 6e-6
        text.append(f"{t0 * 1e6:.4f}u {{vdd}} {(t0 + 100e-9) * 1e6:.4f}u {level} "
                    f"{t1 * 1e6:.4f}u {level} {(t1 + 100e-9) * 1e6:.4f}u {{vdd}}")
    return f"vdd VDD 0 pwl({' '.join(text)})\n"


def compose(name, values):
    """One ngspice vector; compose takes its values on one line."""
    return f"compose {name} values {' '.join(values)}\n"


HEAD = """Coeta trim latch and REF step latch

* Generated by scripts/gen_latch_bench.py; edit the script, not this file.
* swdrv (its trim latch), phasegen and the CDAC with its switches, on stand-in enables.
* RST_EN stays high outside power-down, so LAT opens in every period. TQ moves before,
* inside and just before or after the close of LAT; PD rises at a clock edge, RST_N
* (PDQ high and TQ at its reset code at once) before, inside and at the close of LAT;
* every bit is written both ways, and VDD steps during three holds. At each read, late
* in the period, the code on B and B_N and on the CDAC's bottom plates must be the code
* TQ held when LAT closed (TQ itself in power-down), and VZ must be VCMZ_EN of that
* period. In each hold without a power-down event, no B, B_N or VZ may move.

.include ../analog/phasegen.sp
.include ../analog/swdrv.sp
.include ../analog/cdac.sp

* Same integration as the whole-macro decks (benches/macro_settings.inc); this deck has no
* XSPICE device, so trtol is set to the 1 that XSPICE forces there. With the default
* chgtol of 1e-14 C, bit latches jumped to the new code with LAT closed, 1.65 us into
* periods 3 and 10, within one 5.9 ns step (tt, 2026-12-24).
.options method=gear trtol=1 chgtol=1e-15

"""

BLOCKS = """
* Blocks
xpg VDD VSS CLK PD SMP_EN RST_EN VCMZ_EN HOLD_EN PRE_EN
+ P1R P1R_N P1L P1L_N P2A P2A_N P2B P2B_N RST RST_N VZ VZ_N HOLD HOLD_N
+ PRE PRE_N CLR CLR_N LAT LAT_N PDD PDD_N phasegen
xsd VDD VSS PDQ SUQ READYQ
+ RA0 RA1 RA2 RA3 RA4 RA5 RA6 RA7 RA8 RA9 RA10 RA11 RA12 RA13 RA14 RA15
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15
+ RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8 RC9 RC10 RC11 RC12 RC13 RC14 RC15
+ TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 TQ8 LAT LAT_N PD PD_N SU READY
+ SA_N0 SA_N1 SA_N2 SA_N3 SA_N4 SA_N5 SA_N6 SA_N7 SA_N8 SA_N9 SA_N10 SA_N11 SA_N12 SA_N13 SA_N14 SA_N15
+ SB_N0 SB_N1 SB_N2 SB_N3 SB_N4 SB_N5 SB_N6 SB_N7 SB_N8 SB_N9 SB_N10 SB_N11 SB_N12 SB_N13 SB_N14 SB_N15
+ SC_N0 SC_N1 SC_N2 SC_N3 SC_N4 SC_N5 SC_N6 SC_N7 SC_N8 SC_N9 SC_N10 SC_N11 SC_N12 SC_N13 SC_N14 SC_N15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8
+ B0_N B1_N B2_N B3_N B4_N B5_N B6_N B7_N B8_N swdrv
xcdac SUM OTAOUT REF B0 B1 B2 B3 B4 B5 B6 B7 B8 B0_N B1_N B2_N B3_N B4_N B5_N B6_N B7_N B8_N VDD VSS cdac

* Integrator stand-ins: SUM at VCM, OTAOUT at 0.6 V, REF at VSS as in the REF step, so
* a bottom plate sits near 0 V for a 1 and near 0.6 V for a 0
vsum sum_src 0 0.3
rsum sum_src SUM 1k
votaout otaout_src 0 0.6
rotaout otaout_src OTAOUT 1k
vref ref_src 0 0
rref ref_src REF 1k

* Loads, as in the phases deck
* Switch gates: 50 fF a phase line, 20 fF a rotation line, 10 fF of wire a CDAC bit line,
* 100 fF on PD and PD_N, which reach every block, and 50 fF on the READY pin.
"""


def loads():
    lines = []
    for name in ["P1R", "P1R_N", "P1L", "P1L_N", "P2A", "P2A_N", "P2B", "P2B_N", "RST", "RST_N", "VZ", "VZ_N",
                 "HOLD", "HOLD_N", "PRE", "PRE_N", "CLR", "CLR_N", "LAT", "LAT_N", "PDD", "PDD_N", "READY"]:
        lines.append(f"cl_{name.lower()} {name} 0 50f\n")
    for group in ("SA_N", "SB_N", "SC_N"):
        for unit in range(16):
            lines.append(f"cl_{group.lower()}{unit} {group}{unit} 0 20f\n")
    for bit in range(9):
        lines.append(f"cl_b{bit} B{bit} 0 10f\ncl_b{bit}n B{bit}_N 0 10f\n")
    lines.append("cl_pd PD 0 100f\ncl_pdn PD_N 0 100f\ncl_su SU 0 20f\n")
    return "".join(lines)


def read_block():
    """ngspice lines for one read: the code on B/B_N and on the bottom plates, and VZ."""
    lines = ["  let tr = t_read[n]\n",
             "  meas tran vr find v(VDD) at=$&tr\n",
             "  let half = vr / 2\n",
             "  let code_b = 0\n",
             "  let code_c = 0\n",
             "  let bad = 0\n"]
    for bit in range(9):
        lines += [f"  meas tran q find v(B{bit}) at=$&tr\n",
                  f"  meas tran qn find v(B{bit}_N) at=$&tr\n",
                  f"  meas tran bot find v(xcdac.bot{bit}) at=$&tr\n",
                  "  if q > half and qn < half\n",
                  f"    let code_b = code_b + {1 << bit}\n",
                  "  end\n",
                  "  if (q > half and qn > half) or (q < half and qn < half)\n",
                  "    let bad = 1\n",
                  "  end\n",
                  "  if bot < 0.3\n",
                  f"    let code_c = code_c + {1 << bit}\n",
                  "  end\n"]
    lines += ["  let want = code_exp[n]\n",
              "  if code_b ne want or code_c ne want or bad > 0\n",
              "    let trim_wrong = trim_wrong + 1\n",
              "    echo * read at $&tr s: B gives $&code_b, the CDAC $&code_c, expected $&want\n",
              "  end\n",
              "  meas tran vzr find v(VZ) at=$&tr\n",
              "  let vzb = 0\n",
              "  if vzr > half\n",
              "    let vzb = 1\n",
              "  end\n",
              "  let vzw = vz_exp[n]\n",
              "  if vzb ne vzw\n",
              "    let vz_wrong = vz_wrong + 1\n",
              "    echo * read at $&tr s: VZ $&vzb, expected $&vzw\n",
              "  end\n"]
    return "".join(lines)


def window_block():
    """ngspice lines for one hold: from just after LAT closes until LAT_N, then P1R_N, falls."""
    lines = ["  let t0 = w_from[n]\n",
             "  let t1 = -1e30\n",
             "  meas tran t1 when v(LAT_N)=$&vopen fall=1 td=$&t0\n",
             "  let t2 = -1e30\n",
             "  meas tran t2 when v(P1R_N)=$&vopen fall=1 td=$&t0\n",
             "  if t1 < -1e29 or t2 < -1e29\n",
             "    echo measure failed: the opening after $&t0 s\n",
             "    let failed = failed + 1\n",
             "  else\n"]
    inner = ["let moved = 0\n"]
    for bit in range(9):
        for node in (f"B{bit}", f"B{bit}_N"):
            inner += [f"meas tran hi max v({node}) from=$&t0 to=$&t1\n",
                      f"meas tran lo min v({node}) from=$&t0 to=$&t1\n",
                      "if hi - lo > vh\n",
                      "  let moved = 1\n",
                      "end\n"]
    inner += ["if moved > 0\n",
              "  let trim_moved = trim_moved + 1\n",
              "  echo * the code moved between $&t0 s and $&t1 s\n",
              "end\n",
              "meas tran hi max v(VZ) from=$&t0 to=$&t2\n",
              "meas tran lo min v(VZ) from=$&t0 to=$&t2\n",
              "if hi - lo > vh\n",
              "  let vz_moved = vz_moved + 1\n",
              "  echo * VZ moved between $&t0 s and $&t2 s\n",
              "end\n"]
    lines += ["    " + line for line in inner]
    lines.append("  end\n")
    return "".join(lines)


def control(reads, trim_windows):
    stop = edge(LAST_PERIOD + 1)
    saves = ["i(vdd)", "v(VDD)", "v(CLK)", "v(LAT)", "v(LAT_N)", "v(P1R)", "v(P1R_N)", "v(VZ)", "v(TQ0)",
             "v(xsd.xt0.en)", "v(xsd.xt0.en_n)", "v(xsd.xt8.en)", "v(xsd.xt8.en_n)"]
    saves += [f"v(B{b}) v(B{b}_N) v(xcdac.bot{b})" for b in range(9)]
    text = [".control\n", "set num_threads=1\n", "save " + " ".join(saves) + "\n",
            f"tran 200n {stop * 1e6:.4f}u\n\n",
            "* Threshold at half the corner's supply\n",
            f"meas tran vsupply find v(VDD) at={edge(1) * 1e6:.4f}u\n",
            "let vh = vsupply / 2\n\n",
            "* Reads: time, expected code, expected VZ\n",
            compose("t_read", [f"{t * 1e6:.4f}u" for t, _, _ in reads]),
            compose("code_exp", [str(c) for _, c, _ in reads]),
            compose("vz_exp", [str(v) for _, _, v in reads]),
            "let trim_wrong = 0\n", "let vz_wrong = 0\n", "let n = 0\n",
            "while n < length(t_read)\n", read_block(), "  let n = n + 1\n", "end\n\n",
            "* Holds: no B, B_N or VZ edge from the close of LAT until the next opening starts,\n",
            "* taken as LAT_N (or P1R_N for VZ) falling through three quarters of the supply\n",
            "let vopen = 0.75 * vsupply\n",
            "let failed = 0\n",
            compose("w_from", [f"{a * 1e6:.4f}u" for a in trim_windows]),
            "let trim_moved = 0\n", "let vz_moved = 0\n", "let n = 0\n",
            "while n < length(w_from)\n", window_block(), "  let n = n + 1\n", "end\n\n"]
    # Enable overlap and write delays in periods 2 to 5
    o2, c2 = edge(2), fall(2)
    text += ["* Enable pair overlap at the opening and the close of LAT in period 2, bits 0 and 8\n",
             "let overlap = 0\n"]
    for latch in ("xt0", "xt8"):
        for label, t_from, en_dir, enn_dir in (("open", o2, "rise", "fall"), ("close", c2, "fall", "rise")):
            text += [f"let en_t = -1e30\n",
                     f"meas tran en_t when v(xsd.{latch}.en)=$&vh {en_dir}=1 td={t_from * 1e6:.4f}u\n",
                     f"let enn_t = -1e30\n",
                     f"meas tran enn_t when v(xsd.{latch}.en_n)=$&vh {enn_dir}=1 td={t_from * 1e6:.4f}u\n",
                     "if en_t < -1e29 or enn_t < -1e29\n",
                     f"  echo measure failed: {latch} enable pair at the {label}\n",
                     "  let failed = failed + 1\n",
                     "else\n",
                     "  let ov = abs(enn_t - en_t) * 1e9\n",
                     f"  echo * {latch} enable pair at the {label}: $&ov ns\n",
                     "  if ov > overlap\n",
                     "    let overlap = ov\n",
                     "  end\n",
                     "end\n"]
    text += ["\n* Write delays: from LAT opening with TQ already new (periods 2 and 3), and from a\n",
             "* TQ edge inside LAT (periods 4 and 5), to B0 at half supply\n",
             "let open_ns = 0\n", "let data_ns = 0\n"]
    for n, kind, direction in ((2, "open", "rise"), (3, "open", "fall"), (4, "data", "rise"), (5, "data", "fall")):
        ref = f"v(LAT)=$&vh rise=1" if kind == "open" else f"v(TQ0)=$&vh {direction}=1"
        text += ["let t_ref = -1e30\n",
                 f"meas tran t_ref when {ref} td={edge(n) * 1e6:.4f}u\n",
                 "let t_b = -1e30\n",
                 f"meas tran t_b when v(B0)=$&vh {direction}=1 td={edge(n) * 1e6:.4f}u\n",
                 "if t_ref < -1e29 or t_b < -1e29\n",
                 f"  echo measure failed: write delay in period {n}\n",
                 "  let failed = failed + 1\n",
                 "else\n",
                 "  let d = (t_b - t_ref) * 1e9\n",
                 f"  echo * write in period {n} ({kind}, B0 {direction}): $&d ns\n",
                 f"  if d > {kind}_ns\n",
                 f"    let {kind}_ns = d\n",
                 "  end\n",
                 "end\n"]
    pd_from, pd_to = edge(11) + PERIOD / 4, edge(12) + PERIOD / 4
    text += ["\n* Supply current in power-down, one whole period from a quarter period after edge 11\n",
             f"meas tran i_pd avg i(vdd) from={pd_from * 1e6:.4f}u to={pd_to * 1e6:.4f}u\n",
             "let idd_pd = -i_pd * 1e9\n"]
    text += ["\nlet errors = trim_wrong + trim_moved + vz_wrong + vz_moved\n",
             "echo * wrong trim codes $&trim_wrong, holds where the code moved $&trim_moved\n",
             "echo * wrong VZ $&vz_wrong, holds where VZ moved $&vz_moved\n",
             "if failed = 0\n",
             "  echo code_errors = $&errors\n",
             "  echo lat_overlap_ns = $&overlap\n",
             "  echo write_open_ns = $&open_ns\n",
             "  echo write_data_ns = $&data_ns\n",
             "  echo idd_pd_na = $&idd_pd\n",
             "end\n",
             ".endc\n\n.end\n"]
    return "".join(text)


def main():
    points, reads, trim_windows = levels()
    print(f"{len(reads)} reads, {len(trim_windows)} hold windows, {LAST_PERIOD + 1} periods", flush=True)
    for (t, code, vz) in reads:
        print(f"  read at {t * 1e6:9.3f} us: code {code:3d}, VZ {vz}")
    text = [HEAD,
            "* Supply, stepped during three holds\n", supply(), "vss VSS 0 0\n\n",
            "* Clock pin\n",
            f"vclk clk_lvl 0 pulse(0 1 {FIRST_EDGE * 1e6:g}u 3n 3n {(PERIOD / 2 - 3e-9) * 1e6:.4f}u {PERIOD * 1e6:.4f}u)\n",
            "bclk clk_src 0 v=v(VDD)*v(clk_lvl)\n", "rclk clk_src CLK 1k\n\n",
            "* Sequencer stand-ins, 0/1 levels scaled by the supply\n"]
    for name in ["PDQ", "RST_EN", "VCMZ_EN"] + [f"TQ{bit}" for bit in range(9)]:
        text.append(pwl(name, points[name]))
    text.append("\n* Idle stand-ins: rotation lines low (every unit switch open), the other enables low\n")
    for group in ("RA", "RB", "RC"):
        for unit in range(16):
            text.append(f"r{group.lower()}{unit} {group}{unit} 0 1k\n")
    for name in ["SUQ", "READYQ", "SMP_EN", "HOLD_EN", "PRE_EN"]:
        text.append(f"r{name.lower()} {name} 0 1k\n")
    text += [BLOCKS, loads(), "\n", control(reads, trim_windows)]
    DECK.write_text("".join(text))
    print(f"wrote {DECK}")


if __name__ == "__main__":
    sys.exit(main())
