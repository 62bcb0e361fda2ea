"""Model bench: block simulations, the real-number model and one macro conversion a temperature."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import trim  # noqa: E402
from measure.model import (agreement, box_tc_ppm, check_solver, dynamic_gmin_count, injection_units, offset_at_zero,  # noqa: E402
                           ota_point, read_values, solver_fallbacks, step_capacitance)
from measure.trimcode import MID_CODE, capacitor_units  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TEMPS = (0.0, 27.0, 70.0)
STATES = 16
BITS = 9
HOLD_LEVEL = 0.600
MODEL_SOURCES = ["rtl/coeta_sequencer.sv", "model/coeta_model.sv", "model/coeta_model_tb.sv"]
SETTINGS = ROOT / "benches" / "model_settings.inc"

DC_DECK = """* Coeta model bench: core states, VCM, OTA and unit cell
.include {header}
.include {netlist}

* Supply and control pins through 1 kOhm
vdd VDD 0 {vdd}
vpd pd_src 0 0
rpd pd_src PD 1k
vpdn pdn_src 0 {vdd}
rpdn pdn_src PD_N 1k
vsu su_src 0 0
rsu su_src SU 1k
{rotation}

* Core, bias and VCM
xref VDD 0 PD PD_N SU {lines} VCORE PGATE refgen
xbias VDD 0 PD PD_N PGATE NBIAS VCM biasgen
xcs VCORE 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
cw_pgate PGATE 0 100f
cw_vcore VCORE 0 200f
cw_vcm VCM 0 200f
icore 0 VCORE dc 0

* OTA in the hold, REF at VSS, twice
* Each copy closes its loop through a 100 MOhm divider to a negative level, which puts its
* output near 0.55 V or 0.65 V with INN near VSS; the two points give the gain and the offset.
xota1 VDD 0 PD PD_N 0 INN1 OTAOUT1 NBIAS ota
rfb1 OTAOUT1 INN1 100meg
rneg1 INN1 NEG1 100meg
vneg1 NEG1 0 -0.55
xota2 VDD 0 PD PD_N 0 INN2 OTAOUT2 NBIAS ota
rfb2 OTAOUT2 INN2 100meg
rneg2 INN2 NEG2 100meg
vneg2 NEG2 0 -0.65

* One unit cell, Ch and the 1 pF gate load for their capacitance
vunit UNIT 0 dc 0 ac 1
xunit UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
vch CH 0 dc 0 ac 1
xch CH 0 {hold_cap}
vgate GATE 0 dc 0.6 ac 1
xload VDD GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Precharge string, 100 mV across it
vpre PRE0 0 dc 0.1
{precharge}

.control
set num_threads=1
set numdgt=9
{commands}
.endc
.end
"""

BLOCK_DECK = """* Coeta model bench: integrator path on the core in rotation state 0
.include {header}
.include {netlist}
.include {root}/benches/trim_sequencer.inc
.include {settings}
{path}
.param dem=0

* Supply and pins, CLK starting high as in the trim bench
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse({{vdd}} 0 {half} 3n 3n {low} {period})
rclk clk_src clk 1k
rrst vdd rst_n 1k
rpd pd 0 1k
rdem vdd dem_en 1k
{trim}

* Core held in rotation state 0 by its own line pins
vcpd cpd_src 0 0
rcpd cpd_src cpd 1k
vcpdn cpdn_src 0 {{vdd}}
rcpdn cpdn_src cpd_n 1k
vcsu csu_src 0 0
rcsu csu_src csu 1k
{rotation}
xref vdd 0 cpd cpd_n csu {lines} vcore pgate refgen

xdut vdd 0 clk rst_n pd dem_en {pins} out ready vcore pgate coeta_path
xload vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
cready ready 0 50f
.end
"""


def tran_step():
    """The transient step of benches/model_settings.inc."""
    found = re.search(r"(?m)^\.param\s+tran_step\s*=\s*(\S+)", SETTINGS.read_text())
    if not found:
        raise MeasureError(f"{SETTINGS} sets no tran_step")
    return found[1]


def log(message):
    print(message, flush=True)


def join_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def integrator_path(top):
    """analog/coeta.sp without its core, VCORE and PGATE made ports of subcircuit coeta_path."""
    out, found = [], 0
    for line in join_lines(top):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "coeta":
            line = " ".join([".subckt", "coeta_path"] + words[2:] + ["VCORE", "PGATE"])
        elif words and words[0].lower().startswith("x") and words[-1] == "refgen":
            found += 1
            continue
        out.append(line)
    if found != 1:
        raise MeasureError(f"analog/coeta.sp has {found} refgen instances, expected one")
    return "\n".join(out)


def capacitors(netlist, top):
    """Unit-cell counts of Cs, Ci's fixed part and each CDAC bit, and VCORE's wire load."""
    caps = {"cs_units": capacitor_units(netlist, "integrator", "CR", "CL"),
            "ci_fixed_units": capacitor_units(netlist, "integrator", "SUM", "OTAOUT")}
    for bit in range(BITS):
        caps[f"cdac_bit{bit}_units"] = capacitor_units(netlist, "cdac", "SUM", f"bot{bit}")
    for wire, key in (("cw_vcore", "vcore_wire_f"), ("cw_out", "out_wire_f")):
        found = re.search(rf"(?mi)^{wire}\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)f\s*$", top)
        if not found:
            raise MeasureError(f"analog/coeta.sp has no wire load {wire} in fF")
        caps[key] = float(found[1]) * 1e-15

    # Ch and the precharge string, as the integrator netlists them
    hold = re.search(r"(?mi)^xch\s+OUT\s+VSS\s+(sky130_fd_pr__cap_mim_m3_1\s+w=\S+\s+l=\S+)\s*$", netlist)
    string = re.findall(r"(?mi)^xrpre\d+\s+\S+\s+\S+\s+VSS\s+(\S+)\s*$", netlist)
    if not hold or not string or len(set(string)) != 1:
        raise MeasureError("the integrator netlist has no Ch (xch) or no precharge string of equal groups (xrpre)")
    caps["hold_cap"], caps["precharge_group"], caps["precharge_groups"] = hold[1], string[0], len(string)
    return caps


def run_batch(folder, name, deck):
    """One ngspice batch run; its log, checked for errors and stepping."""
    (folder / f"{name}.sp").write_text(deck)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} in {name}; see {name}.log")
    check_solver(text, name)
    log(f"{name}: done in {time.monotonic() - start:.0f} s, {dynamic_gmin_count(text)} operating points "
        f"by dynamic gmin stepping, {len(solver_fallbacks(text))} lines of further routes, each search completed")
    return text


def line_levels(state, vdd):
    """Rotation line levels of one static state, active low: unit state in A, the next ten in B, the rest in C."""
    levels = {}
    for unit in range(STATES):
        offset = (unit - state) % STATES
        branch = "a" if offset == 0 else "b" if offset <= 10 else "c"
        for line in "abc":
            levels[f"s{line}{unit}"] = 0.0 if line == branch else vdd
    return levels


def dc_blocks(folder, vdd, caps):
    """Core states, VCM, PGATE, the core's output resistance, the OTA and the unit cell at each temperature."""
    rotation, lines = rotation_pins(vdd)

    # Every state at each temperature, the lines changed by alter
    commands = []
    for temp in TEMPS:
        key = f"{temp:g}"
        commands += [f"echo \"model: blocks at {key} C\"", f"option temp={key}"]
        for state in range(STATES):
            commands += [f"alter v{name} dc={level}" for name, level in line_levels(state, vdd).items()]
            commands += ["op", "let vcore = v(VCORE)", "let unit_na = -i(vdd) / 16 * 1e9",
                         f"echo \"point {key} {state} $&vcore $&unit_na\""]
            if state == 0:
                commands += ["let vcm = v(VCM)", "let pgate = v(PGATE)",
                             "let vd1 = v(INN1)", "let out1 = v(OTAOUT1)", "let vd2 = v(INN2)", "let out2 = v(OTAOUT2)",
                             f"echo \"bias {key} $&vcm $&pgate\"", f"echo \"ota {key} $&vd1 $&out1 $&vd2 $&out2\"",
                             "alter icore dc=100n", "op", "let lifted = v(VCORE)", "alter icore dc=0",
                             f"echo \"lifted {key} $&lifted\"",
                             "let rpre = 0.1 / -i(vpre)", f"echo \"precharge {key} $&rpre\"",
                             "ac lin 1 1k 1k", "let cunit = imag(-i(vunit)) / (2 * 3.14159265358979 * 1k)",
                             "let chold = imag(-i(vch)) / (2 * 3.14159265358979 * 1k)",
                             "let cgate = imag(-i(vgate)) / (2 * 3.14159265358979 * 1k)",
                             f"echo \"unit {key} $&cunit $&chold $&cgate\""]
    string = [f"xpre{n} PRE{n} PRE{n + 1 if n < caps['precharge_groups'] - 1 else 'END'} 0 {caps['precharge_group']}"
              for n in range(caps["precharge_groups"])]
    deck = DC_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd,
                          rotation=rotation, lines=lines, commands="\n".join(commands),
                          hold_cap=caps["hold_cap"], precharge="\n".join(string) + "\nvpreend PREEND 0 0")
    text = run_batch(folder, "blocks_dc", deck)

    blocks = {}
    for index, temp in enumerate(TEMPS):
        key = f"{temp:g}"
        points = re.findall(rf"(?m)^point {key} (\d+) (\S+) (\S+)\s*$", text)
        if [int(state) for state, _, _ in points] != list(range(STATES)):
            raise MeasureError(f"blocks_dc printed {len(points)} core states at {key} C, expected 0 to 15")
        for state, vcore, unit_na in points:
            if float(unit_na) < 20:
                raise MeasureError(f"the core sits at {float(unit_na):.3g} nA a unit in state {state} at {key} C")
        one = {f"vcore_s{state}": float(vcore) for state, vcore, _ in points}
        bias = re.search(rf"(?m)^bias {key} (\S+) (\S+)\s*$", text)
        ota = re.search(rf"(?m)^ota {key} (\S+) (\S+) (\S+) (\S+)\s*$", text)
        lifted = re.search(rf"(?m)^lifted {key} (\S+)\s*$", text)
        unit = re.search(rf"(?m)^unit {key} (\S+) (\S+) (\S+)\s*$", text)
        precharge = re.search(rf"(?m)^precharge {key} (\S+)\s*$", text)
        if not (bias and ota and lifted and unit and precharge):
            raise MeasureError(f"blocks_dc printed no bias, ota, lifted, unit or precharge line at {key} C")
        one["precharge_tau"] = float(precharge[1]) * (float(unit[2]) + float(unit[3]) + caps["out_wire_f"])
        one["vcm"], one["pgate"] = float(bias[1]), float(bias[2])
        one["core_rout"] = (float(lifted[1]) - one["vcore_s0"]) / 100e-9
        one["unit_cap_f"] = float(unit[1])
        if not one["core_rout"] > 0:
            raise MeasureError(f"100 nA into VCORE did not lift it at {key} C")
        vd1, out1, vd2, out2 = (float(ota[n]) for n in range(1, 5))
        offset, gain = ota_point([vd2, vd1], [out2, out1], HOLD_LEVEL)
        one["ota_gain"] = gain
        one["vos"] = offset_at_zero(offset, gain, HOLD_LEVEL)
        log(f"{key} C: VCORE mean {np.mean([one[f'vcore_s{s}'] for s in range(STATES)]):.6f} V, "
            f"VCM {one['vcm']:.6f} V, OTA gain {gain:.0f}, offset {one['vos'] * 1e6:.1f} uV, "
            f"core output resistance {one['core_rout'] / 1e3:.1f} kOhm, unit cell {one['unit_cap_f'] * 1e15:.3f} fF")
        blocks[temp] = one
    return blocks


def trim_lines():
    return "\n".join(f"vtrim{bit} trim{bit}_src 0 0\nrtrim{bit} trim{bit}_src trim{bit} 1k" for bit in range(BITS))


def set_code(session, code, vdd):
    for bit in range(BITS):
        session.send(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}")


def check_code(session, code, vdd, label):
    """The latched CDAC code held through the conversion, VZ low through the samples, the hold closed."""
    start, stop = trim.PERIOD, 18 * trim.PERIOD - 0.5e-6
    for bit in range(BITS):
        high = bool(code >> bit & 1)
        session.send(f"meas tran b{bit}_edge {'min' if high else 'max'} v(xdut.b{bit}) from={start:.6e} to={stop:.6e}")
        if (session.value(f"b{bit}_edge") > vdd / 2) != high:
            raise MeasureError(f"CDAC bit {bit} left its level for code {code} between period 1 and the end of the "
                               f"hold in {label}")
    session.send(f"meas tran vz_early max v(xdut.vz) from=0 to={trim.LAST_SAMPLE:.6e}")
    if session.value("vz_early") > vdd / 2:
        raise MeasureError(f"VZ rose before the REF step in {label}")
    session.send("meas tran vhold max v(xdut.hold)")
    if session.value("vhold") < vdd / 2:
        raise MeasureError(f"the hold never closed in {label}")


def run_session(folder, name, deck, body):
    (folder / f"{name}.sp").write_text(deck)
    session = trim.Session(folder, folder / f"{name}.log")
    try:
        session.send(f"source {name}.sp")
        return body(session)
    finally:
        session.close()
        text = (folder / f"{name}.log").read_text()
        check_solver(text, name)
        log(f"{name}: {dynamic_gmin_count(text)} operating points by dynamic gmin stepping, "
        f"{len(solver_fallbacks(text))} lines of further routes, each search completed")


def rotation_pins(vdd, state=0):
    """Sources of the 48 rotation lines through 1 kOhm, held in one state, and the line nets."""
    pins, lines = [], []
    for line in "abc":
        for unit in range(STATES):
            net = f"S{line.upper()}_N{unit}"
            pins.append(f"vs{line}{unit} s{line}{unit}_src 0 {line_levels(state, vdd)[f's{line}{unit}']}\n"
                        f"rs{line}{unit} s{line}{unit}_src {net} 1k")
            lines.append(net)
    return "\n".join(pins), " ".join(lines)


def integrator_blocks(folder, vdd, caps, blocks):
    """One conversion of the integrator path on the core in state 0, a temperature.

    It gives the Cs kick residue at the sampling edges, the summing-node parasitic from the
    REF step and the charge that the switches leave in Ci.
    """
    top = (ROOT / "analog" / "coeta.sp").read_text()
    rotation, lines = rotation_pins(vdd)
    deck = BLOCK_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                             settings=SETTINGS, path=integrator_path(top), half=f"{trim.PERIOD / 2:.6e}",
                             low=f"{trim.PERIOD / 2 - 3e-9:.6e}", period=f"{trim.PERIOD:.6e}", trim=trim_lines(),
                             pins=" ".join(f"trim{bit}" for bit in range(BITS)), rotation=rotation, lines=lines)
    ci_units = caps["ci_fixed_units"] + sum(caps[f"cdac_bit{bit}_units"] for bit in range(BITS) if not MID_CODE >> bit & 1)
    step = tran_step()

    def body(session):
        session.send("save v(out) v(xdut.sum) v(xdut.otaout) v(xdut.vz) v(xdut.hold) v(vcore) "
                     + " ".join(f"v(xdut.b{bit})" for bit in range(BITS)))
        set_code(session, MID_CODE, vdd)
        for temp in TEMPS:
            one = blocks[temp]
            start = time.monotonic()
            session.send(f"option temp={temp:g}")
            session.send(f"tran {step} {trim.STOP:.6e}")
            label = f"the integrator path at {temp:g} C"
            check_code(session, MID_CODE, vdd, label)

            # VCORE at the 16 sampling edges
            sampled = []
            for sample in range(16):
                session.send(f"meas tran vs{sample} find v(vcore) at={(sample + 0.5) * trim.PERIOD:.6e}")
                sampled.append(session.value(f"vs{sample}"))
            vcore = float(np.mean(sampled))
            one["kick"] = vcore - one["vcore_s0"]

            # Summing node and OTA output across the REF step
            before = 16 * trim.PERIOD - 0.2e-6
            after = 17 * trim.PERIOD - 0.5e-6
            session.send(f"meas tran tz when v(xdut.vz)={vdd / 2} rise=1")
            tz = session.value("tz")
            if not before < tz < after:
                raise MeasureError(f"the REF step at {tz * 1e6:.2f} us is outside period 16 in {label}")
            levels = {}
            for node, name in (("xdut.sum", "sum"), ("xdut.otaout", "ota")):
                for moment, at in (("before", before), ("after", after)):
                    session.send(f"meas tran {name}_{moment} find v({node}) at={at:.6e}")
                    levels[f"{name}_{moment}"] = session.value(f"{name}_{moment}")
            cp = step_capacitance(levels["sum_before"], levels["sum_after"], levels["ota_before"], levels["ota_after"],
                                  ci_units)

            session.send(f"meas tran vout find v(out) at={trim.READ_AT:.6e}")
            out = session.value("vout")
            one["cp_units"] = cp
            one["injection"] = injection_units(out, vcore, one["vos"], one["ota_gain"], cp, one["vcm"], ci_units,
                                               caps["cs_units"])
            one["block_out"] = out
            log(f"{label}: OUT {out:.6f} V, VCORE {vcore:.6f} V at the sampling edges against {one['vcore_s0']:.6f} V "
                f"static (kick residue {one['kick'] * 1e6:.1f} uV), Cp {cp:.2f} units ({cp * one['unit_cap_f'] * 1e15:.1f} fF), "
                f"injection {one['injection'] / ci_units * 1e3:.3f} mV ({time.monotonic() - start:.0f} s)")

    run_session(folder, "blocks_integrator", deck, body)


def write_params(path, caps, blocks, temps=TEMPS):
    lines = [f"# Coeta model parameters from the block simulations of benches/model.py at {os.environ.get('SIGNOFF_CORNER', '')}",
             f"temp_points = {len(temps)}"]
    for index, temp in enumerate(temps):
        one = blocks[temp]
        lines.append(f"temp_{index} = {temp:g}")
        lines += [f"vcore_t{index}_s{s} = {one[f'vcore_s{s}']:.9f}" for s in range(STATES)]
        for name in ("vcm", "vos", "ota_gain", "cp_units", "injection", "core_rout", "kick"):
            lines.append(f"{name}_t{index} = {one[name]:.9g}")
    unit = blocks[27.0]["unit_cap_f"] if 27.0 in blocks else blocks[temps[0]]["unit_cap_f"]
    lines.append(f"unit_cap_f = {unit:.6g}")
    lines.append(f"core_load_units = {caps['vcore_wire_f'] / unit:.6g}")
    for name in ["cs_units", "ci_fixed_units"] + [f"cdac_bit{bit}_units" for bit in range(BITS)]:
        lines.append(f"{name} = {caps[name]}")
    lines.append(f"precharge_tau_s = {blocks[27.0 if 27.0 in blocks else temps[0]]['precharge_tau']:.6g}")
    path.write_text("\n".join(lines) + "\n")


def build_model(folder):
    binary = folder / "coeta_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "coeta_model_tb", "-o", str(binary)]
                   + [str(ROOT / source) for source in MODEL_SOURCES], check=True)
    return binary


def run_model(binary, params, *args):
    result = subprocess.run(["vvp", "-n", str(binary), f"+coeta_params={params}"] + list(args),
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise MeasureError(f"the model failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


TERMS = ["out_v", "term_core_v", "term_kick_v", "term_offset_v", "term_vcm_v", "term_injection_v", "term_gain_v"]


def macro_conversions(folder, vdd):
    """One conversion of the whole macro from an active operating point a temperature, at mid-code."""
    deck = trim.DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                            settings=SETTINGS, half=f"{trim.PERIOD / 2:.6e}", low=f"{trim.PERIOD / 2 - 3e-9:.6e}",
                            period=f"{trim.PERIOD:.6e}", trim=trim_lines(),
                            pins=" ".join(f"trim{bit}" for bit in range(BITS)))
    step = tran_step()

    def body(session):
        session.send(trim.SAVED + " " + " ".join(f"v(xdut.b{bit})" for bit in range(BITS)))
        set_code(session, MID_CODE, vdd)
        results = {}
        for temp in TEMPS:
            start = time.monotonic()
            session.send(f"option temp={temp:g}")
            session.send(f"tran {step} {trim.STOP:.6e}")
            label = f"the macro conversion at {temp:g} C"
            check_code(session, MID_CODE, vdd, label)
            session.send("meas tran rotation pp v(xdut.ra1)")
            if session.value("rotation") < vdd / 2:
                raise MeasureError(f"the rotation stood still in {label}")
            session.send(f"meas tran vout find v(out) at={trim.READ_AT:.6e}")
            results[temp] = session.value("vout")
            log(f"{label}: OUT {results[temp]:.6f} V ({time.monotonic() - start:.0f} s)")
        return results

    return run_session(folder, "macro", deck, body)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = (ROOT / "analog" / "coeta.sp").read_text()
    log(f"model bench at {os.environ.get('SIGNOFF_CORNER', '')} in {folder}")

    # Macro conversions beside the block runs
    # The two ngspice processes share nothing but the netlist, so the worker's wall time is
    # the longer of the two rather than their sum.
    with ThreadPoolExecutor(1) as beside:
        macro = beside.submit(macro_conversions, folder, vdd)

        # Block simulations
        caps = capacitors(netlist, top)
        log("capacitors from the netlist: " + ", ".join(f"{name} {value}" for name, value in caps.items()))
        blocks = dc_blocks(folder, vdd, caps)
        integrator_blocks(folder, vdd, caps, blocks)
        params = folder / "coeta_params.txt"
        write_params(params, caps, blocks)
        log(f"wrote {params}")

        # Model
        binary = build_model(folder)
        model, terms = {}, {}
        for temp in TEMPS:
            text = run_model(binary, params, "+mode=conversion", f"+temp_c={temp:g}", f"+trim={MID_CODE}")
            terms[temp] = read_values(text, TERMS)
            model[temp] = terms[temp]["out_v"]
            log(f"model at {temp:g} C: OUT {model[temp]:.6f} V")

        # Transistors
        transistor = macro.result()

    error_mv, worst = agreement(model, transistor)
    figures = {"error_mv": error_mv, "worst_temp_c": worst}
    for temp in TEMPS:
        key = f"{temp:g}c"
        figures[f"model_{key}_v"] = model[temp]
        figures[f"transistor_{key}_v"] = transistor[temp]
        for name in TERMS[1:]:
            figures[f"{name[:-2]}_{key}_mv"] = terms[temp][name] * 1e3
    figures["tc_out_ppm"] = box_tc_ppm(transistor)
    figures["tc_model_ppm"] = box_tc_ppm(model)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, OSError, subprocess.CalledProcessError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
