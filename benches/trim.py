"""Trim bench: one mismatch sample, trimmed at 27 C, then read at 0 C and 70 C, with DEM on and off.

With DEM off the output is the core's static level in rotation state 0 scaled by the integrator,
so after a trim at 27 C its error at 70 C is the core's own change between the two temperatures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.trimcode import MID_CODE, trim_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 0.600
PERIOD = 30.5176e-6
# Two periods of reset, then one conversion whose result is held from 18.5 periods
STOP = 19.02 * PERIOD
READ_AT = 18.95 * PERIOD

DECK = """* Coeta trim sample
.include {header}
.include {netlist}
.include {root}/benches/trim_sequencer.inc
.include {root}/analog/coeta.sp
.option klu

* Supply, clock and pins
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 0 3n 3n {half} {period})
rclk clk_src clk 1k
rrst vdd rst_n 1k
rpd pd 0 1k
rdem vdd dem_en 1k
{trim}

* Macro and its 1 pF gate load
xdut vdd 0 clk rst_n pd dem_en {pins} out ready coeta
xload vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
cready ready 0 50f
.end
"""


class Session:
    """One ngspice process in pipe mode, so that a sample keeps its mismatch across runs."""

    def __init__(self, folder, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def send(self, command):
        """Run one command and return what it printed; any error stops the bench."""
        self.count += 1
        marker = f"@@done{self.count}@@"
        self.log.write(f"> {command}\n")
        self.process.stdin.write(f"{command}\necho {marker}\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            text.append(line)
            self.log.write(line)
        else:
            raise RuntimeError(f"ngspice ended during '{command}'")
        self.log.flush()
        printed = "".join(text)
        if re.search(r"(?mi)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted", printed):
            raise RuntimeError(f"ngspice failed on '{command}': see {self.log.name}")
        return printed

    def value(self, name):
        printed = self.send(f"print {name}")
        found = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", printed)
        if not found:
            raise RuntimeError(f"no value of {name}: {printed.strip()[:200]}")
        return float(found[1])

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


def set_code(session, code):
    for bit in range(9):
        session.send(f"alter vtrim{bit} dc = {1.8 if code >> bit & 1 else 0}")
    print(f"trim code {code}")


def conversion(session, temp):
    session.send(f"option temp={temp}")
    session.send(f"tran 50n {STOP:.6e}")
    session.send(f"meas tran vout find v(out) at={READ_AT:.6e}")
    vout = session.value("vout")
    print(f"OUT at {temp} C: {vout:.6f} V")
    return vout


def freeze_rotation(session):
    """Static state 0: unit 0 on branch A, 1 to 10 on B, 11 to 15 on C."""
    for unit in range(16):
        for bus, low in (("ra", unit == 0), ("rb", 1 <= unit <= 10), ("rc", unit >= 11)):
            level = 0 if low else 1.8
            session.send(f"alter @v.xdut.xseq.v{bus}{unit}[pulse] = [ {level} {level} 0 2n 2n 1 2 ]")


def static_core(session, temp):
    """Core level at an operating point with the rotation frozen."""
    session.send(f"option temp={temp}")
    session.send("op")
    vcore = session.value("v(xdut.vcore)")
    print(f"VCORE, state 0, at {temp} C: {vcore:.6f} V")
    return vcore


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    trim_lines = "\n".join(f"vtrim{bit} trim{bit}_src 0 {1.8 if MID_CODE >> bit & 1 else 0}\nrtrim{bit} trim{bit}_src trim{bit} 1k"
                           for bit in range(9))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       half=f"{PERIOD / 2 - 3e-9:.6e}", period=f"{PERIOD:.6e}", trim=trim_lines,
                       pins=" ".join(f"trim{bit}" for bit in range(9)))
    (folder / "trim.sp").write_text(deck)
    print(f"sample seed {os.environ.get('SIGNOFF_SEED', '')} in {folder}")
    session = Session(folder, folder / "trim.log")
    try:
        session.send("source trim.sp")

        # Untrimmed at mid-code, then the code and its check
        out_mid = conversion(session, temp)
        code, _ = trim_code(out_mid, TARGET, MID_CODE)
        set_code(session, code)
        out_check = conversion(session, temp)
        out_cold = conversion(session, 0)
        out_hot = conversion(session, 70)

        # Rotation frozen: the core alone, trimmed at 27 C, so the output follows its ratio
        freeze_rotation(session)
        off_room = static_core(session, temp)
        off_hot = static_core(session, 70)
    finally:
        session.close()

    def error(vout):
        return (vout - TARGET) / TARGET * 100

    print(f"untrimmed_pct = {error(out_mid):.6g}")
    print(f"trim_code = {code}")
    print(f"check_v = {out_check:.6g}")
    print(f"error_0c_pct = {error(out_cold):.6g}")
    print(f"error_70c_pct = {error(out_hot):.6g}")
    print(f"dem_off_pct = {(off_hot / off_room - 1) * 100:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
