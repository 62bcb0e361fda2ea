"""Trim bench for one mismatch sample."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.trimcode import MID_CODE, capacitor_units, frozen_output, predicted_output, trim_code  # noqa: E402
from measure.trimrun import LatchError, TrimError, check_conversion, check_printed, measures, value  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from scripts.gen_trim_sequencer import ROTATION  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = Path(os.environ.get("TRIM_SETTINGS", ROOT / "benches" / "trim_settings.inc")).resolve()
TARGET = 0.600
# trtol of a conversion rerun after a latch took its other state
LATCH_SAFE_TRTOL = 1
# Rotation states, one a period
STATES = 16
PERIOD = 30.5176e-6

# The hold opens at the rising edge that ends period 17; OUT is read 2 us later, after the
# hold switch's injection and REF's return to VCM.
CONVERSION = 18 * PERIOD
READ_AT = CONVERSION + 2e-6
STOP = CONVERSION + 2.5e-6
LAST_SAMPLE = 16 * PERIOD
# LAT closes at the falling edge that ends the high half of period 0
LAT_CLOSE = PERIOD / 2 + 1e-6
SAVED = "save v(out) v(xdut.hold) v(xdut.vz) v(xdut.ra1) " + " ".join(f"v(xdut.b{bit})" for bit in range(9))

DECK = """* Coeta trim sample
.include {header}
.include {netlist}
.include {root}/benches/trim_sequencer.inc
.include {root}/analog/coeta.sp
.include {settings}
.param dem=1

* Supply and pins
* CLK starts high, so the operating point is taken inside period 0 with Ci in reset.
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse({{vdd}} 0 {half} 3n 3n {low} {period})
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
        # One device-load thread: ngspice's OpenMP build runs two by default, which took 1.9
        # times the CPU of one thread for the same time points and no less wall time
        self.send("set num_threads=1")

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
            raise TrimError(f"ngspice ended during '{command}'")
        self.log.flush()
        printed = "".join(text)
        check_printed(command, printed)
        return printed

    def value(self, name):
        return value(name, self.send(f"print {name}"))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


def tran_step():
    """The transient step of benches/trim_settings.inc."""
    found = re.search(r"(?m)^\.param\s+tran_step\s*=\s*(\S+)", SETTINGS.read_text())
    if not found:
        raise TrimError(f"{SETTINGS} sets no tran_step")
    return found[1]


def trtol():
    """The truncation tolerance of benches/trim_settings.inc."""
    found = re.search(r"(?mi)^\.options?\b.*\btrtol\s*=\s*([0-9.]+)", SETTINGS.read_text())
    if not found:
        raise TrimError(f"{SETTINGS} sets no trtol")
    return float(found[1])


def set_code(session, code, vdd):
    for bit in range(9):
        session.send(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}")
    print(f"trim code {code}", flush=True)


def conversion(session, temp, step, vdd, code, label, rotating, tolerance):
    """One conversion from an active operating point; OUT after the hold has opened.

    A conversion in which VZ or a latched bit took its other state is run again at
    LATCH_SAFE_TRTOL, and fails if it moves there too.
    """
    start = time.monotonic()
    session.send(f"option temp={temp}")
    tolerances = [tolerance] + ([LATCH_SAFE_TRTOL] if tolerance > LATCH_SAFE_TRTOL else [])
    for attempt, trtol_now in enumerate(tolerances):
        session.send(f"option trtol={trtol_now:g}")
        session.send(f"tran {step} {STOP:.6e}")
        commands, names = measures(READ_AT, LAST_SAMPLE, LAT_CLOSE)
        for command in commands:
            session.send(command)
        values = {name: session.value(name) for name in names}
        try:
            vout = check_conversion(values, vdd, code, rotating,
                                    f"{temp} C, {label}, code {code}, trtol={trtol_now:g}")
        except LatchError as jump:
            if attempt == len(tolerances) - 1:
                raise
            print(f"{jump}; the conversion runs again at trtol={LATCH_SAFE_TRTOL}", flush=True)
            continue
        print(f"OUT at {temp} C, {label}, code {code}: {vout:.6f} V at trtol={trtol_now:g}, latched code and VZ "
              f"held ({time.monotonic() - start:.0f} s)", flush=True)
        return vout
    raise TrimError(f"no conversion at {temp} C, code {code}")


def rotation_held(session, state, vdd):
    """Hold the stand-in's rotation buses in one state, as constant levels at every time."""
    for name, first, length, _ in ROTATION:
        for unit in range(STATES):
            level = vdd if (state - unit - first) % STATES < length else 0
            session.send(f"alter @v.xdut.xseq.v{name}{unit}[pulse] = [ {level} {level} 0 2n 2n 1u 2u ]")


def core_states(session, temp, vdd):
    """VCORE in each of the 16 rotation states, each solved as an operating point."""
    start = time.monotonic()
    session.send(f"option temp={temp}")
    levels = []
    for state in range(STATES):
        rotation_held(session, state, vdd)
        session.send("op")
        # Only the state's own RA line may be high
        for unit in (state, (state + 1) % STATES):
            line = session.value(f"v(xdut.ra{unit})")
            if (line > vdd / 2) != (unit == state):
                raise TrimError(f"RA{unit} at {line:.3g} V in state {state} at {temp} C")
        levels.append(session.value("v(xdut.vcore)"))
    mean = sum(levels) / len(levels)
    print(f"VCORE at {temp} C: state 0 {levels[0]:.7f} V, mean of the 16 states {mean:.7f} V, spread "
          f"{(max(levels) - min(levels)) * 1e3:.3f} mV ({time.monotonic() - start:.0f} s)", flush=True)
    return levels[0], mean


def error(vout):
    return (vout - TARGET) / TARGET * 100


def trimmed_path(session, temp, step, vdd, label, rotating, trimmed_temps, tolerance):
    """Untrimmed at mid-code and room temperature, then trimmed at each of trimmed_temps."""
    set_code(session, MID_CODE, vdd)
    out_mid = conversion(session, temp, step, vdd, MID_CODE, label, rotating, tolerance)
    code, _ = trim_code(out_mid, TARGET, MID_CODE)
    set_code(session, code, vdd)
    trimmed = [conversion(session, trim_temp, step, vdd, code, label, rotating, tolerance)
               for trim_temp in trimmed_temps]
    return out_mid, code, trimmed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    step = tran_step()
    tolerance = trtol()
    trim_lines = "\n".join(f"vtrim{bit} trim{bit}_src 0 0\nrtrim{bit} trim{bit}_src trim{bit} 1k" for bit in range(9))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       settings=SETTINGS, half=f"{PERIOD / 2:.6e}", low=f"{PERIOD / 2 - 3e-9:.6e}",
                       period=f"{PERIOD:.6e}", trim=trim_lines, pins=" ".join(f"trim{bit}" for bit in range(9)))
    (folder / "trim.sp").write_text(deck)
    try:
        cs_units = capacitor_units(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "integrator", "CR", "CL")
    except MeasureError as problem:
        raise TrimError(str(problem)) from None
    print(f"sample seed {os.environ.get('SIGNOFF_SEED', '')} in {folder}, tran step {step}, trtol {tolerance:g}",
          flush=True)

    session = Session(folder, folder / "trim.log")
    try:
        session.send("source trim.sp")
        session.send(SAVED)

        # DEM on, trimmed at 0 C and 70 C
        on_mid, on_code, (on_cold, on_hot) = trimmed_path(session, temp, step, vdd, "DEM on", True, (0, 70),
                                                             tolerance)

        # Rotation frozen in state 0, as with DEM_EN low, from the static core states
        # Each conversion samples VCORE in every state once, so freezing the rotation moves OUT by
        # 16 Cs/Ci times state 0 less the mean of the states. Against the frozen-rotation
        # conversions of the 20 samples of a clean-clone CI run of a99685c's benches, OUT
        # differed by 0.21 mV or less and one trim code of 20 by one step; those two
        # conversions took about 30% of a sample's time.
        session.send("save " + " ".join(["v(xdut.vcore)"] + [f"v(xdut.ra{unit})" for unit in range(STATES)]))
        states = {trim_temp: core_states(session, trim_temp, vdd) for trim_temp in (temp, 70)}
    finally:
        session.close()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {(cpu.ru_utime + cpu.ru_stime) / 60:.2f} min for three conversions and "
          f"{2 * STATES} operating points")

    # DEM off, trimmed at 27 C and read at 70 C only
    # No row reads the DEM-off error at 0 C, so that temperature is left out.
    off_mid = frozen_output(on_mid, MID_CODE, cs_units, *states[temp])
    off_code, _ = trim_code(off_mid, TARGET, MID_CODE)
    off_hot = predicted_output(frozen_output(on_hot, on_code, cs_units, *states[70]), on_code, off_code)
    print(f"DEM off: OUT {off_mid:.6f} V at {temp:g} C and code {MID_CODE}, trim code {off_code}, "
          f"OUT {off_hot:.6f} V at 70 C (static core states, Cs {cs_units} units)")

    print(f"untrimmed_pct = {error(on_mid):.6g}")
    print(f"trim_code = {on_code}")
    print(f"error_0c_pct = {error(on_cold):.6g}")
    print(f"error_70c_pct = {error(on_hot):.6g}")
    print(f"dem_off_untrimmed_pct = {error(off_mid):.6g}")
    print(f"dem_off_code = {off_code}")
    print(f"dem_off_pct = {error(off_hot):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, MeasureError, KeyError, OSError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
