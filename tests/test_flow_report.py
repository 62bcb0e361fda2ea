"""Tests of the sequencer flow figures."""

import json

import pytest

from flow.flow_report import (ReportError, antenna_nets, def_cells, drc_count, leakage_sum, liberty_leakage, main,
                              power, sections, slacks)


def slack_table(groups):
    lines = ["Group                                    Slack", "-" * 46]
    lines += [f"{name:<30}{value:>16.4f}" for name, value in groups]
    return "\n".join(lines) + "\n"


def session(setup_slow=24409.43, setup_fast=24412.73, hold_slow=0.5611, hold_fast=0.0997, antenna=0, end=True):
    text = "OpenROAD banner\n"
    for corner, setup, hold in (("slow", setup_slow, hold_slow), ("fast", setup_fast, hold_fast)):
        text += f"== slack setup {corner}\n" + slack_table([("asynchronous", 30514.69), ("clk", setup)])
        text += f"== slack hold {corner}\n" + slack_table([("asynchronous", 0.7), ("clk", hold)])
    text += f"== antenna\n[INFO ANT-0002] Found {antenna} net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    text += "== power typical\n"
    text += "Group                  Internal  Switching    Leakage      Total\n"
    text += "Total                  3.10e-07   8.51e-08   3.25e-07   7.20e-07 100.0%\n"
    if end:
        text += "== end\n"
    return text


LIBERTY = """library ("nokit_hd") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 2.0000000;
        leakage_power () { value : 9.0; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 35.000000;
    }
}
"""

DEF = """VERSION 5.8 ;
COMPONENTS 5 ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
    - _2_ sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
    - _3_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - FILLER_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
END COMPONENTS
"""


def test_worst_slack_over_corners_both_orders():
    print("the worst hold slack is taken from whichever corner has it")
    first = slacks(sections(session(hold_slow=0.20, hold_fast=0.05)))
    second = slacks(sections(session(hold_slow=0.05, hold_fast=0.20)))
    assert min(first[("hold", c)] for c in ("slow", "fast")) == pytest.approx(0.05)
    assert min(second[("hold", c)] for c in ("slow", "fast")) == pytest.approx(0.05)
    assert first[("hold", "fast")] == pytest.approx(0.05)
    assert second[("hold", "slow")] == pytest.approx(0.05)


def test_worst_group_and_negative_slack():
    print("a negative slack in one group wins over the other groups")
    found = slacks(sections(session(setup_fast=-1.25)))
    assert found[("setup", "fast")] == pytest.approx(-1.25)
    assert found[("setup", "slow")] == pytest.approx(24409.43)


def test_setup_and_hold_not_swapped():
    print("setup and hold tables are read from their own sections")
    found = slacks(sections(session()))
    assert found[("setup", "slow")] > 1000
    assert found[("hold", "slow")] == pytest.approx(0.5611)


def test_missing_corner_fails():
    print("a report with no fast hold table fails")
    text = session().replace("== slack hold fast", "== slack hold typical")
    with pytest.raises(ReportError):
        slacks(sections(text))


def test_garbled_slack_line_fails():
    print("an unread line inside a slack table fails")
    text = session().replace("24409.4300", "n/a")
    assert "n/a" in text
    with pytest.raises(ReportError):
        slacks(sections(text))


def test_unfinished_session_fails():
    print("a session log without its end marker fails")
    with pytest.raises(ReportError):
        sections(session(end=False))


def test_antenna_count():
    print("antenna nets are read from check_antennas")
    found = sections(session(antenna=3))
    assert antenna_nets(found["antenna"]) == 3
    with pytest.raises(ReportError):
        antenna_nets(["nothing here"])


def test_power_total_line():
    print("power columns come in the order internal, switching, leakage, total")
    internal, switching, leakage, total = power(sections(session())["power typical"])
    assert (internal, switching, leakage, total) == pytest.approx((3.10e-07, 8.51e-08, 3.25e-07, 7.20e-07))
    with pytest.raises(ReportError):
        power(["Total  a b c d"])
    with pytest.raises(ReportError):
        power([])


def test_drc_count():
    print("each violation entry of the router's report counts once")
    text = "violation type: Short\n    srcs: a b\nviolation type: Metal Spacing\n    srcs: c\n"
    assert drc_count(text) == 2
    assert drc_count("") == 0


def test_leakage_sum_known_answer():
    print("leakage is summed over placed cells, fill and taps at zero")
    total = leakage_sum(def_cells(DEF), liberty_leakage(LIBERTY))
    assert total == pytest.approx(2 * 2.0 + 35.0)


def test_leakage_unknown_cell_fails():
    print("a placed cell with no Liberty view fails")
    cells = def_cells(DEF.replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_4"))
    with pytest.raises(ReportError):
        leakage_sum(cells, liberty_leakage(LIBERTY))


def test_leakage_unit_checked():
    print("a Liberty file in another leakage unit fails")
    with pytest.raises(ReportError):
        liberty_leakage(LIBERTY.replace('"1nW"', '"1pW"'))


def test_def_count_checked():
    print("a DEF whose count disagrees with its entries fails")
    with pytest.raises(ReportError):
        def_cells(DEF.replace("COMPONENTS 5", "COMPONENTS 6"))
    with pytest.raises(ReportError):
        def_cells("VERSION 5.8 ;\n")


def write_inputs(tmp_path, text):
    files = {
        "session": tmp_path / "report.log",
        "drc": tmp_path / "5_route_drc.rpt",
        "metrics": tmp_path / "6_report.json",
        "def": tmp_path / "6_final.def",
        "lib": tmp_path / "ff.lib",
    }
    files["session"].write_text(text)
    files["drc"].write_text("violation type: Short\n")
    files["metrics"].write_text(json.dumps({
        "finish__design__instance__count__stdcell": 5,
        "finish__design__instance__area__stdcell": 40.5,
        "finish__design__die__area": 100.0,
    }))
    files["def"].write_text(DEF)
    files["lib"].write_text(LIBERTY)
    return ["--session", str(files["session"]), "--drc", str(files["drc"]), "--metrics", str(files["metrics"]),
            "--def", str(files["def"]), "--ff-lib", str(files["lib"])], files


def test_main_figures(tmp_path, capsys):
    print("the script prints every figure from the reports")
    args, _ = write_inputs(tmp_path, session(antenna=2, hold_fast=0.0997))
    assert main(args) == 0
    out = capsys.readouterr().out
    assert "violations = 3" in out
    assert "hold_slack_ns = 0.0997" in out
    assert "setup_slack_ns = 24409.4300" in out
    assert "current_ua = 0.4000" in out
    assert "leakage_ff_ua = 0.0200" in out


def test_main_missing_report_fails(tmp_path, capsys):
    print("a missing report gives no figure and a non-zero exit")
    args, files = write_inputs(tmp_path, session())
    files["drc"].unlink()
    assert main(args) != 0
    assert " = " not in capsys.readouterr().out
